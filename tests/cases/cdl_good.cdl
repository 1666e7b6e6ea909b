.SUBCKT LSTEST_X1 A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN1 net1 A VSS VSS sg13_hv_nmos w=1.9u l=450n m=1 ng=1
MN2 Y net1 VSS VSS sg13_hv_nmos
+ w=1.9u l=450n
+ m=2
mp1 net1 Y VDDH VDDH SG13_HV_PMOS W=0.5U L=0.45u
* inverter on the core supply
MP2 AN A VDD VDD sg13_lv_pmos w=1.12e-6 l=130n
MN3 AN A VSS VSS sg13_lv_nmos w = 740.00n l=0.13u
.ends LSTEST_X1
