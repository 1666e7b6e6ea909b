* A thick inverter on VDDH: the thick NMOS may stand beside the H well at the derived NW.d1 distance.
.SUBCKT HV_BESIDE A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=0.6u l=450n m=1
MP Y A VDDH VDDH sg13_hv_pmos w=0.6u l=450n m=1
.ENDS
