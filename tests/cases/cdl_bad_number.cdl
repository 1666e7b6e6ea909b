.SUBCKT BAD_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=740n l=130n
MP1 Y A VDD VDD sg13_lv_pmos l=130n
+ m=1
+ w=1.2x
.ENDS
