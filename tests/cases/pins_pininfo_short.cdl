* A thin inverter whose *.PININFO leaves out Y, which the .SUBCKT line names.
.SUBCKT PINS_INV A Y VDD VSS
*.PININFO A:I VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos w=0.5u l=130n m=1
MP Y A VDD VDD sg13_lv_pmos w=1u l=130n m=1
.ENDS
