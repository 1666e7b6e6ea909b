# BRUTE_INV with two vias of Y on neighbouring tracks of its NMOS strip (tracks 2 and 3),
# whose pads are wider than the strip and must be joined so that no notch is left.
cell BRUTE_INV
sites 5
wells GLLLG
pins A Y

finger MN N0 1 source
finger MP P0 1 source
strap 0

m1 A 4 1 2
m2 Y 3 2 6
via Y 3 2
via Y 3 3
via Y 3 6
