kind = "cells"
kit = "ihp-sg13g2"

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

[[bench]]
name = "study_dcvs"
command = "bash benches/study.sh LSDCVS_X1"
cell = "LSDCVS_X1"

[[bench]]
name = "study_dio"
command = "bash benches/study.sh LSDIO_X1"
cell = "LSDIO_X1"

[[bench]]
name = "study_slp"
command = "bash benches/study.sh LSSLP_X1"
cell = "LSSLP_X1"

[[spec]]
name = "dcvs_delay"
figure = "study_dcvs.delay_ns"
max = 2.0
unit = "ns"
about = "LSDCVS_X1 delay at the corner's own supplies"

[[spec]]
name = "dio_delay"
figure = "study_dio.delay_ns"
max = 2.0
unit = "ns"
about = "LSDIO_X1 delay at the corner's own supplies"

[[spec]]
name = "slp_delay"
figure = "study_slp.delay_ns"
max = 2.0
unit = "ns"
about = "LSSLP_X1 delay at the corner's own supplies"

[[spec]]
name = "dcvs_low_vdd"
figure = "study_dcvs.delay_ns"
max = 50
unit = "ns"
about = "LSDCVS_X1 switches at low VDD"
at = {vdd = 0.7, vddh = 3.3}
corners = ["typ_1p20V_3p30V_25C"]
stretch = true

[[spec]]
name = "dio_low_vdd"
figure = "study_dio.delay_ns"
max = 50
unit = "ns"
about = "LSDIO_X1 switches at low VDD"
at = {vdd = 0.7, vddh = 3.3}
corners = ["typ_1p20V_3p30V_25C"]

[[spec]]
name = "lsdcvs_x1_area"
figure = "LSDCVS_X1.area_um2"
max = 95.2
unit = "um2"
about = "LSDCVS_X1 area"

[[spec]]
name = "lsdio_x1_area"
figure = "LSDIO_X1.area_um2"
max = 120
unit = "um2"
about = "LSDIO_X1 area"

[[spec]]
name = "lsslp_x1_area"
figure = "LSSLP_X1.area_um2"
max = 140
unit = "um2"
about = "LSSLP_X1 area"
