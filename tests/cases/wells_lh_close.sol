# wells_lh_min with the thick PMOS one column closer: H and L wells break NW.b1.
cell WELLS_LH_MIN
sites 21
wells LLLLGGGGGHHHHHGGGGGGG
pins A B X Y

finger MPL P0 1 source
finger MPH P0 9 source
tie VDDH P1 13
strap 0

m1 A 4 1 2
m1 B 2 9 10

m2 VDDH 9 2 16
via VDDH 9 3
via VDDH 9 14
m1 VDDH 14 9 13
