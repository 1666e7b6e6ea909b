* An always-on thick PMOS load whose gate is tied to VSS.
.SUBCKT GATE_ON_VSS A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=0.6u l=450n m=1
MP Y VSS VDDH VDDH sg13_hv_pmos w=0.3u l=450n m=1
.ENDS
