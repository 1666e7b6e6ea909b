* An inverter on A drives X, and a thick NMOS held on by its gate on VDDH passes X to Y.
.SUBCKT BRUTE_GATEVDDH A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MNI X A VSS VSS sg13_lv_nmos w=0.5u l=130n m=1
MPI X A VDD VDD sg13_lv_pmos w=1u l=130n m=1
MNP Y VDDH X VSS sg13_hv_nmos w=0.6u l=450n m=1
.ENDS
