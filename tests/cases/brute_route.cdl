* Transmission-gate 2:1 multiplexer with select inverter and output
* inverter. S and SN cross between the pass gates and A and B cross over Y,
* so routing rather than diffusion sets the width.
.SUBCKT BRUTE_ROUTE A B S Z VDD VSS
*.PININFO A:I B:I S:I Z:O VDD:B VSS:B
MNS SN S VSS VSS sg13_lv_nmos w=0.5u l=130n m=1
MPS SN S VDD VDD sg13_lv_pmos w=0.6u l=130n m=1
MN1 Y S A VSS sg13_lv_nmos w=0.5u l=130n m=1
MP1 Y SN A VDD sg13_lv_pmos w=0.6u l=130n m=1
MN2 Y SN B VSS sg13_lv_nmos w=0.5u l=130n m=1
MP2 Y S B VDD sg13_lv_pmos w=0.6u l=130n m=1
MNO Z Y VSS VSS sg13_lv_nmos w=0.5u l=130n m=1
MPO Z Y VDD VDD sg13_lv_pmos w=0.6u l=130n m=1
.ENDS
