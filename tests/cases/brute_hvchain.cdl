* Four thick NMOS inverter stages, each net running from a drain to the next gate.
* A thick finger leaves its half of the cell no Metal1 track that passes both its
* diffusion and its gate column, and the tracks beside the middle rail are blocked,
* so the narrowest placements cannot be routed: routing sets the width.
.SUBCKT BRUTE_HVCHAIN A Z VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
MN1 N1 A VSS VSS sg13_hv_nmos w=2.29u l=0.45u m=1
MN2 N2 N1 VSS VSS sg13_hv_nmos w=2.29u l=0.45u m=1
MN3 N3 N2 VSS VSS sg13_hv_nmos w=2.29u l=0.45u m=1
MN4 Z N3 VSS VSS sg13_hv_nmos w=2.29u l=0.45u m=1
.ENDS
