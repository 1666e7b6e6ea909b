* A ratioed inverter: a thin PMOS load of l=2u, held on by its gate on VSS, pulls Y up against an NMOS on A.
.SUBCKT BRUTE_LONGLOAD A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos w=1u l=130n m=1
MP Y VSS VDD VDD sg13_lv_pmos w=0.3u l=2u m=1
.ENDS
