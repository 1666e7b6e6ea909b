# Written by cellbrute on commit 79bcda9 (cellbrute --cdl tests/cases/gate_on_vss.cdl), with the strap
# statement added since: MP's gate on VSS reaches the run of MN's source strip to the lower rail in column 14.
cell GATE_ON_VSS
sites 19
wells GGGGGGHGHHHGGGGGGGG
pins A Y

tie VDDH P0 6
finger MN N0 14 source
finger MP P0 8 source
strap 0

# A
m1 A 2 15 16

# VDDH
m1 VDDH 3 6 8
m2 VDDH 6 2 16
via VDDH 6 3

# VSS
m1 VSS 2 9 14

# Y
m1 Y 4 10 11
m1 Y 4 15 16
m1 Y 5 11 15
m2 Y 11 4 5
m2 Y 15 4 5
via Y 11 4
via Y 11 5
via Y 15 4
via Y 15 5
