.SUBCKT WELLS_LH_MIN A B X Y VDD VDDH VSS
*.PININFO A:I B:I X:O Y:O VDD:B VDDH:B VSS:B
MPL X A VDD VDD sg13_lv_pmos w=0.6u l=130n m=1
MPH Y B VDDH VDDH sg13_hv_pmos w=0.6u l=450n m=1
.ENDS
