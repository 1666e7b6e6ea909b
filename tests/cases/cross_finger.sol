# CROSS_FINGER, written from WIDE_FINGER's solution: MN1's source strip is one contact on the rail side
# (track 15) and its drain strip one contact on track 12, so Y's Metal1 on track 12 crosses the source
# diffusion and the gate and lands on the drain contact, which it also brings up to the M1.d area.
cell CROSS_FINGER
sites 19
wells GGGGGGHHHGHGGGGGGGG
pins A Y

finger MN1 N1 14 source
finger MP1 P0 6 drain
tie VDDH P1 10
strap 0
strip VSS 14 15 15
strip Y 16 12 12

m1 A 2 7 16
m1 A 16 15 16
m1 VDDH 3 8 9
m1 VDDH 4 8 9
m1 VDDH 14 9 10
m1 Y 4 6 7
m1 Y 12 7 16
m2 A 16 2 16
m2 VDDH 9 2 16
m2 Y 7 4 12
via A 16 2
via A 16 16
via VDDH 9 3
via VDDH 9 4
via VDDH 9 14
via Y 7 4
via Y 7 12
