* A thick PMOS load of l=2u, longer than one gate column of the template.
.SUBCKT LONG_GATE A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=0.6u l=450n m=1
MP Y A VDDH VDDH sg13_hv_pmos w=0.6u l=2.00u m=1
.ENDS
