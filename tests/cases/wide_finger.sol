# WIDE_FINGER as solved by cellgen (make cases draws it), with a 2.45 um thick NMOS whose contacts stop below
# the blocked track beside the middle rail (design review B12).
cell WIDE_FINGER
sites 19
wells GGGGGGHHHGHGGGGGGGG
pins A Y

finger MN1 N1 14 source
finger MP1 P0 6 drain
tie VDDH P1 10
strap 0

m1 A 2 7 16
m1 A 16 15 16
m1 VDDH 3 8 9
m1 VDDH 4 8 9
m1 VDDH 14 9 10
m1 Y 4 6 7
m1 Y 4 13 15
m1 Y 5 10 13
m1 Y 6 7 10
m1 Y 11 15 16
m2 A 16 2 16
m2 VDDH 9 2 16
m2 Y 7 4 6
m2 Y 10 5 6
m2 Y 13 4 5
m2 Y 15 4 11
via A 16 2
via A 16 16
via VDDH 9 3
via VDDH 9 4
via VDDH 9 14
via Y 7 4
via Y 7 6
via Y 10 5
via Y 10 6
via Y 13 4
via Y 13 5
via Y 15 4
via Y 15 11
