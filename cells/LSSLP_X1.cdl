.SUBCKT LSSLP_X1 A SLEEP_N Y VDD VDDH VSS
*.PININFO A:I SLEEP_N:I Y:O VDD:B VDDH:B VSS:B
MNI AN A VSS VSS sg13_lv_nmos w=0.3u l=130n m=1
MPI AN A VDD VDD sg13_lv_pmos w=1u l=130n m=1
MN1 NH A VSS VSS sg13_hv_nmos w=4.88u l=450n m=1
MN2 NL AN VSS VSS sg13_hv_nmos w=2.44u l=450n m=1
MP1 NH A XH VDDH sg13_hv_pmos w=1.2u l=450n m=1
MP2 NL AN XL VDDH sg13_hv_pmos w=0.6u l=450n m=1
MP3 XH NL DH VDDH sg13_hv_pmos w=1.5u l=450n m=1
MP4 XL NH DL VDDH sg13_hv_pmos w=0.3u l=450n m=1
MP5 DH DH VV VDDH sg13_hv_pmos w=2.44u l=450n m=1
MP6 DL DL VV VDDH sg13_hv_pmos w=1.2u l=450n m=1
MP7 YP NH VO VDDH sg13_hv_pmos w=0.5u l=450n m=1
MP8 Y NH YP VDDH sg13_hv_pmos w=0.5u l=450n m=1
MN3 Y NH NF VSS sg13_hv_nmos w=1.5u l=450n m=1
MNS SLB SLEEP_N VSS VSS sg13_hv_nmos w=0.3u l=450n m=1
MPS SLB SLEEP_N VDDH VDDH sg13_hv_pmos w=0.3u l=450n m=1
* MP9 has a single gate contact, so it stays one device of one finger
MP9 VV SLB VDDH VDDH sg13_hv_pmos w=2.44u l=450n m=1
MND VV SLB VSS VSS sg13_hv_nmos w=0.3u l=450n m=1
MP10 VO SLB VDDH VDDH sg13_hv_pmos w=1.8u l=450n m=1
MNF NF SLEEP_N VSS VSS sg13_hv_nmos w=2.44u l=450n m=1
.ENDS
