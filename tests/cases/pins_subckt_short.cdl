* A thin inverter whose .SUBCKT line leaves out A, which *.PININFO names.
.SUBCKT PINS_INV Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos w=0.5u l=130n m=1
MP Y A VDD VDD sg13_lv_pmos w=1u l=130n m=1
.ENDS
