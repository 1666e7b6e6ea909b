# A thin PMOS in an L column facing a thick PMOS in an H column at the least
# column distance that NW.c + NW.b1 + NW.c1 allow: diffusion columns 3 and 10.
cell WELLS_LH_MIN
sites 21
wells LLLLGGGGGGHHHHHGGGGGG
pins A B X Y

finger MPL P0 1 source
finger MPH P0 10 source
tie VDDH P1 14
strap 0

m1 A 4 1 2
m1 B 2 10 11

m2 VDDH 10 2 16
via VDDH 10 3
via VDDH 10 14
m1 VDDH 14 10 14
