* LSDIO_X1 as sized on its schematic in issue 7, before it was re-sized on its extraction (issue 17);
* the placements in tests/cases/lsdio_x1_*.place and lsdio_x1_routed.sol were written for these devices.
.SUBCKT LSDIO_X1 A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MNI AN A VSS VSS sg13_lv_nmos w=0.3u l=130n m=1
MPI AN A VDD VDD sg13_lv_pmos w=1.2u l=130n m=1
MN1 NH A VSS VSS sg13_hv_nmos w=2.44u l=450n m=1
MN2 NL AN VSS VSS sg13_hv_nmos w=2.44u l=450n m=1
MP1 NH A XH VDDH sg13_hv_pmos w=0.45u l=450n m=1
MP2 NL AN XL VDDH sg13_hv_pmos w=0.45u l=450n m=1
MP3 XH NL DH VDDH sg13_hv_pmos w=0.45u l=450n m=1
MP4 XL NH DL VDDH sg13_hv_pmos w=0.45u l=450n m=1
MP5 DH DH VDDH VDDH sg13_hv_pmos w=2.44u l=450n m=1
MP6 DL DL VDDH VDDH sg13_hv_pmos w=2.44u l=450n m=1
MP7 YP NH VDDH VDDH sg13_hv_pmos w=0.35u l=450n m=1
MP8 Y NH YP VDDH sg13_hv_pmos w=0.35u l=450n m=1
MN3 Y NH VSS VSS sg13_hv_nmos w=1.2u l=450n m=1
.ENDS
