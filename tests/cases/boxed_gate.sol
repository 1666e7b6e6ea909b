# BRUTE_SHARE with MP2 folded in two: the gate contact of MN1 (A) on track 4 sits between
# the contacts of MP2.0 and MP2.1 (B), so no Metal1 stub can reach it.
cell BRUTE_SHARE
sites 8
fold MP2 2

finger MP2.0 P0 1 drain
finger MP2.1 P0 3 source
finger MN1 N0 2 drain
finger MN2 N0 4 drain
finger MP1 P1 1 source
strap 0
