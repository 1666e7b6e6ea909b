# A placement of BRUTE_HVCHAIN in 9 sites, the placement model's least width, with no routing.
# It routes only where the Metal1 tracks beside the middle rail are free; with them blocked it
# has no routing, and neither has any other placement of 9 or 10 sites.
cell BRUTE_HVCHAIN
sites 9
wells GGGGGGGGG
pins A Z

finger MN1 N1 2 drain
finger MN2 N1 4 source
finger MN3 N0 4 source
finger MN4 N0 2 drain
strap 0
