* WIDE_FINGER again: MN1 spans the thick row, so other nets can cross it where its strips leave tracks free.
.SUBCKT CROSS_FINGER A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN1 Y A VSS VSS sg13_hv_nmos w=2.45u l=450n m=1
MP1 Y A VDDH VDDH sg13_hv_pmos w=0.3u l=450n m=1
.ENDS
