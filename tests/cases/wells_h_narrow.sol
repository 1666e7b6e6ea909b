# wells_lh_min with the tie beside the thick PMOS: the H well is 2.5 um wide, too narrow for the
# deck to generate nBuLay under it.
cell WELLS_LH_MIN
sites 21
wells LLLLGGGGGGHHHHHGGGGGG
pins A B X Y

finger MPL P0 1 source
finger MPH P0 10 source
tie VDDH P1 10
strap 0

m1 A 4 1 2
m1 B 2 10 11

m2 VDDH 10 2 16
via VDDH 10 3
via VDDH 10 14
