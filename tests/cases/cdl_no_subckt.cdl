* BAD_X1 without its .SUBCKT line
MN1 Y A VSS VSS sg13_lv_nmos w=740n l=130n
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
.ENDS
