* An inverter on A drives X, and a thin NMOS held on by its gate on VDD passes X to Y.
.SUBCKT GATE_ON_VDD A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MNI X A VSS VSS sg13_lv_nmos w=0.5u l=130n m=1
MPI X A VDD VDD sg13_lv_pmos w=1u l=130n m=1
MNP Y VDD X VSS sg13_lv_nmos w=0.5u l=130n m=1
.ENDS
