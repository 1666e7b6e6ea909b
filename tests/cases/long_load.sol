# LONG_LOAD as solved by cellgen (make cases draws it): MP's l of 2 um takes four gate columns (8 to 13),
# and its gate contact on VSS reaches the strap in column 10 through a Via1.
cell LONG_LOAD
sites 20
wells GGGGGGGGHHHHHHGGGGGG
pins A Y

finger MN N0 2 source
finger MP P0 8 drain
tie VDDH P1 13
strap 10

m1 A 2 3 4
m1 VDDH 3 13 14
m1 VDDH 7 13 14
m1 VSS 2 10 11
m1 Y 4 4 8
m2 VDDH 13 7 14
m2 VDDH 14 2 16
via VDDH 13 7
via VDDH 13 14
via VDDH 14 3
via VDDH 14 7
via VSS 10 2
strip VSS 2 3 3
strip Y 4 4 4
strip Y 8 3 4
strip VDDH 13 3 4
