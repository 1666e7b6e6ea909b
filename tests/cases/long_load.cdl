* A ratioed inverter on VDDH: an always-on thick PMOS load of l=2u, its gate on VSS, against a thick NMOS on A.
.SUBCKT LONG_LOAD A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=1.2u l=450n m=1
MP Y VSS VDDH VDDH sg13_hv_pmos w=0.3u l=2u m=1
.ENDS
