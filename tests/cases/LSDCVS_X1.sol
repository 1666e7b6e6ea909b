# LSDCVS_X1 placed and routed directly, as the first geometry case.
# Tracks count Metal1 pitches from the lower VSS rail (0 .. 18), columns count sites.
cell LSDCVS_X1
sites 23
wells LLLLGGGGGGGGHHHHHGGGGGG
pins A Y

# INPUT INVERTER, UPPER ROWS
finger MNI N1 1 source
finger MPI P1 1 source

# PULL-DOWNS
# MN1 is folded so that it fits below the L band of the columns it shares.
fold MN1 2
finger MN1.0 N0 2 source
finger MN1.1 N0 4 drain
finger MN2 N1 6 drain

# CROSS-COUPLED LOADS
finger MP2 P0 12 drain
finger MP1 P0 14 source

# OUTPUT INVERTER
finger MNO N0 6 source
finger MPO P1 12 drain

tie VDDH P1 16
strap 0

# A
m1 A 2 3 5
via A 5 2
m2 A 5 2 14
via A 5 14
m1 A 14 2 5

# AN
via AN 3 12
m2 AN 3 12 15
via AN 3 15
m1 AN 16 3 7

# N1
via N1 4 3
m2 N1 4 3 5
via N1 4 5
m1 N1 5 4 16
via N1 16 5
m2 N1 16 3 5
via N1 16 3
via N1 7 2
m2 N1 7 2 5
via N1 7 5
m1 N1 2 7 8
via N1 13 2
m2 N1 13 2 16
via N1 13 5
via N1 13 16
m1 N1 2 12 13
m1 N1 16 12 13

# N2
via N2 6 11
m2 N2 6 6 11
via N2 6 6
m1 N2 6 6 15
via N2 12 4
m2 N2 12 4 6
via N2 12 6
via N2 15 2
m2 N2 15 2 6
via N2 15 6
m1 N2 2 14 15

# Y
m1 Y 3 8 9
via Y 9 3
m2 Y 9 3 13
via Y 9 13
m1 Y 13 9 12

# VDDH
m2 VDDH 14 2 16
via VDDH 14 3
via VDDH 14 13
m1 VDDH 15 14 16
