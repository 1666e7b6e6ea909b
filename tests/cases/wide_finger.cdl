.SUBCKT WIDE_FINGER A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
* MN1 is as wide as the thick row, so its diffusion reaches the track beside the middle rail
MN1 Y A VSS VSS sg13_hv_nmos w=2.45u l=450n m=1
MP1 Y A VDDH VDDH sg13_hv_pmos w=0.3u l=450n m=1
.ENDS
