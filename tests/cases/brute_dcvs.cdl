* LSDCVS_X1's schematic without the fold of MN1: an eight-device shifter, the kind of cell the z3 solver took longest on
.SUBCKT BRUTE_DCVS A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MNI AN A VSS VSS sg13_lv_nmos w=0.3u l=130n m=1
MPI AN A VDD VDD sg13_lv_pmos w=0.6u l=130n m=1
MN1 N1 A VSS VSS sg13_hv_nmos w=2.29u l=450n m=1
MN2 N2 AN VSS VSS sg13_hv_nmos w=2.29u l=450n m=1
MP1 N1 N2 VDDH VDDH sg13_hv_pmos w=0.3u l=450n m=1
MP2 N2 N1 VDDH VDDH sg13_hv_pmos w=0.3u l=450n m=1
MNO Y N1 VSS VSS sg13_hv_nmos w=0.6u l=450n m=1
MPO Y N1 VDDH VDDH sg13_hv_pmos w=1.2u l=450n m=1
.ENDS
