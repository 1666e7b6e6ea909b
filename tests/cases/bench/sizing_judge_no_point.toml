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
name = "dio_low_vdd"
figure = "study_dio.delay_ns"
max = 50
unit = "ns"
at = {vdd = [1.0, 0.8], vddh = 3.3}
corners = ["typ_1p20V_3p30V_25C"]
reason = "the slow corner has its own row with temperatures"
