# Written by cellbrute --route cells/LSDIO_X1.place on commit 5f7a628 (make cells); the routing that
# hints cellgen's integer-flow model in the unit test "a hinted held placement is answered within a few deterministic seconds".
cell LSDIO_X1
sites 34
wells GLLLGGHHHHHHHHHHHHHGGGGGGGGGGGLLLG
pins A Y
fold MN1 2
fold MN2 2
fold MP5 2
fold MP6 2

tie VDDH P0 6
finger MNI N0 1 source
finger MPI P1 30 drain
finger MN1.0 N1 23 source
finger MN1.1 N1 25 drain
finger MN2.0 N0 25 source
finger MN2.1 N0 29 drain
finger MP1 P0 14 drain
finger MP2 P0 8 drain
finger MP3 P0 16 drain
finger MP4 P0 10 drain
finger MP5.0 P1 10 source
finger MP5.1 P1 12 drain
finger MP6.0 P1 6 source
finger MP6.1 P1 8 drain
finger MP7 P1 14 source
finger MP8 P1 16 source
finger MN3 N0 23 drain
strap 0

# A
m1 A 2 14 16
m1 A 4 2 5
m1 A 5 5 14
m1 A 11 16 29
m1 A 14 29 31
m1 A 16 24 26
m2 A 5 4 5
m2 A 14 2 5
m2 A 16 2 11
m2 A 26 11 16
m2 A 29 11 14
via A 5 4
via A 5 5
via A 14 2
via A 14 5
via A 16 2
via A 16 11
via A 26 11
via A 26 16
via A 29 11
via A 29 14

# AN
m1 AN 2 3 9
m1 AN 2 26 30
m1 AN 12 9 30
m2 AN 9 2 12
m2 AN 30 2 11
via AN 9 2
via AN 9 12
via AN 30 2
via AN 30 11

# DH
m1 DH 7 12 18
m1 DH 15 11 12
m1 DH 16 11 13
m2 DH 11 15 16
m2 DH 12 7 13
m2 DH 18 4 7
via DH 11 15
via DH 11 16
via DH 12 7
via DH 12 13
via DH 18 4
via DH 18 7

# DL
m1 DL 4 11 12
m1 DL 7 7 11
m1 DL 13 7 8
m1 DL 16 7 9
m2 DL 7 7 16
m2 DL 11 4 7
via DL 7 7
via DL 7 13
via DL 7 16
via DL 11 4
via DL 11 7

# NH
m1 NH 2 11 13
m1 NH 2 22 24
m1 NH 3 13 14
m1 NH 4 14 15
m1 NH 5 15 22
m1 NH 13 24 25
m1 NH 16 15 17
m2 NH 13 2 3
m2 NH 15 4 16
m2 NH 22 2 5
m2 NH 24 2 13
via NH 13 2
via NH 13 3
via NH 15 4
via NH 15 5
via NH 15 16
via NH 22 2
via NH 22 5
via NH 24 2
via NH 24 13

# NL
m1 NL 2 17 18
m1 NL 3 27 29
m1 NL 5 26 27
m1 NL 6 8 26
m2 NL 8 4 6
m2 NL 17 2 6
m2 NL 26 5 6
via NL 8 4
via NL 8 6
via NL 17 2
via NL 17 6
via NL 26 5
via NL 26 6

# VDDH
m1 VDDH 11 6 14
m2 VDDH 6 2 16
m2 VDDH 10 11 13
m2 VDDH 14 11 13
via VDDH 6 3
via VDDH 6 11
via VDDH 6 13
via VDDH 10 11
via VDDH 10 13
via VDDH 14 11
via VDDH 14 13

# Y
m1 Y 4 19 23
m1 Y 14 18 19
m2 Y 19 4 14
via Y 19 4
via Y 19 14
