LSDCVS_X1 sizing bench

* Run with benches/run_sizing.sh from the project root. It writes
* build/spice/LSDCVS_X1.spice from the CDL and runs every corner in its own
* folder, build/bench/sizing_lsdcvs_x1/CORNER, which holds the kit's .spiceinit,
* the cell's netlist as cell.spice and a corner.spice with the .lib lines,
* .temp and the vdd and vddh parameters. To run one corner alone, cd into its
* folder, set PDK=ihp-sg13g2 and call ngspice -b on this deck. ngspice looks
* for an include beside this deck first and then in the current folder.

.include corner.spice
.include cell.spice

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Vvss vss 0 0

* STIMULUS
* A comes from an ideal source, 1 MHz with 50 ps edges, so the input edge
* does not depend on the cell's input load.
Va a 0 PULSE(0 {vdd} 100n 50p 50p 499.95n 1u)

* DEVICE UNDER TEST
Xdut a y vdd vddh vss LSDCVS_X1
Cload y 0 10f

.tran 100p 2.1u

.control
set num_threads=1
run

* MEASUREMENTS
* The second cycle is measured, away from the operating point.
let half_vdd = v(vdd)[0] / 2
let half_vddh = v(vddh)[0] / 2
meas tran tplh TRIG v(a) VAL=$&half_vdd RISE=2 TARG v(y) VAL=$&half_vddh RISE=2
meas tran tphl TRIG v(a) VAL=$&half_vdd FALL=2 TARG v(y) VAL=$&half_vddh FALL=2
meas tran y_high FIND v(y) AT=1.59u
meas tran y_low FIND v(y) AT=2.09u

let tplh_ns = tplh * 1e9
let tphl_ns = tphl * 1e9
let y_high_ok = y_high >= 0.9 * v(vddh)[0]
let y_low_ok = y_low <= 0.1 * v(vddh)[0]
echo "RESULT tpLH_ns=$&tplh_ns tpHL_ns=$&tphl_ns y_high_ok=$&y_high_ok y_low_ok=$&y_low_ok"
.endc

.end
