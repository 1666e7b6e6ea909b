# HV_BESIDE as solved by cellgen (make cases draws it): MN's diffusion in column 4 stands four columns from
# MP's in column 8, the least distance that NW.c1 and NW.d1 allow between a thick NMOS and an H well.
cell HV_BESIDE
sites 19
wells GGGGGGGGHHHGHGGGGGG
pins A Y

finger MN N0 2 source
finger MP P1 8 drain
tie VDDH P1 12
strap 0

m1 A 2 3 6
m1 A 16 6 9
m1 VDDH 14 10 12
m1 Y 4 4 7
m1 Y 14 7 8
m2 A 6 2 16
m2 VDDH 11 2 16
m2 Y 7 4 14
via A 6 2
via A 6 16
via VDDH 11 14
via Y 7 4
via Y 7 14
strip VSS 2 3 3
strip Y 4 3 4
strip Y 8 14 15
strip VDDH 10 14 15
