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

[[goal]]
figure = "lsaoi21_x1_merged_um2"
value = "LSAOI21_X1.area_um2 - LSDCVS_X1.area_um2"
max = 9.072

# ROWS
[[spec]]
name = "dio_delay"
figure = "study_dio.delay_ns"
max = 2.0
unit = "ns"

[[spec]]
name = "dio_low_vdd"
figure = "study_dio.delay_ns"
max = 50
unit = "ns"
at = {vdd = [1.0, 0.9, 0.7], vddh = 3.3}
corners = ["typ_1p20V_3p30V_25C"]
reason = "the slow corner has its own row with temperatures"

[[spec]]
name = "dio_low_vdd_slow"
figure = "study_dio.delay_ns"
max = 50
unit = "ns"
at = {vdd = [1.0, 0.9, 0.7], vddh = 3.3, temp = [-40, 25, 125]}
corners = ["slow_1p08V_3p00V_125C"]
reason = "temperatures apply to the slow process only"

[[spec]]
name = "dio_table_pdp"
figure = "study_dio.pdp_fj"
unit = "fJ"
at = {vdd = [1.2, 1.0, 0.9, 0.7], vddh = 3.3}
stretch = true

[[spec]]
name = "dio_beats_kit"
figure = "study_dio.delay_ns"
max = 0.64
unit = "ns"
corners = ["typ_1p20V_3p30V_25C"]
reason = "the kit's figure is at the typical corner"
stretch = true

[[spec]]
name = "slp_standby_typ"
figure = "study_slp.standby_nw"
max = 0.05
unit = "nW"
corners = ["typ_1p20V_3p30V_25C"]
reason = "the slow corner has its own limit"

[[spec]]
name = "slp_wake"
figure = "study_slp.wake_ns"
max = 5
unit = "ns"

[[spec]]
name = "dcvs_delay"
figure = "study_dcvs.delay_ns"
max = 2.0
unit = "ns"

[[spec]]
name = "lsdio_x1_area"
figure = "LSDIO_X1.area_um2"
max = 120
unit = "um2"
