kind = "cells"
kit = "ihp-sg13g2"

# CORNERS
[[corner]]
name = "typ_1p20V_3p30V_25C"
process = "tt"
vdd = 1.2
temp = 25
params = {vddh = 3.3}

[[corner]]
name = "slow_1p08V_3p00V_125C"
process = "ss"
vdd = 1.08
temp = 125
params = {vddh = 3.0}

# ROWS
[[spec]]
name = "nokit_delay"
figure = "study_nokit.delay_ns"
max = 2.0
unit = "ns"
