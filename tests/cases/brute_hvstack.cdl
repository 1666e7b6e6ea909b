* Three thick-oxide NMOS in series to Y with one thick PMOS pull-up on VDDH,
* so the cell carries an H well and its VDDH tie.
.SUBCKT BRUTE_HVSTACK A B C Y VDD VDDH VSS
*.PININFO A:I B:I C:I Y:O VDD:B VDDH:B VSS:B
MN1 Y A X1 VSS sg13_hv_nmos w=0.6u l=450n m=1
MN2 X1 B X2 VSS sg13_hv_nmos w=0.6u l=450n m=1
MN3 X2 C VSS VSS sg13_hv_nmos w=0.6u l=450n m=1
MP1 Y A VDDH VDDH sg13_hv_pmos w=0.6u l=450n m=1
.ENDS
