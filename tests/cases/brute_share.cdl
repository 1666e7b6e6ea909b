* NAND2: the series NMOS share the diffusion of X.
.SUBCKT BRUTE_SHARE A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 Y A X VSS sg13_lv_nmos w=0.6u l=130n m=1
MN2 X B VSS VSS sg13_lv_nmos w=0.6u l=130n m=1
MP1 Y A VDD VDD sg13_lv_pmos w=0.6u l=130n m=1
MP2 Y B VDD VDD sg13_lv_pmos w=0.6u l=130n m=1
.ENDS
