LSSLP_X1 standby and wake bench, SLEEP_N low, Y held at 0 and at VDDH

* Run with benches/run_bench.sh, which puts the models, .temp, the vdd and vddh
* parameters and the cell's netlist ahead of this deck, and read its log with
* benches/standby_figures.py.
* Standby is read at the operating point, never from a transient, because the
* inner nodes decay over tens of microseconds after sleep entry. Every node,
* the models' inner nodes too, gets 1e17 ohm to ground, so that floating nets
* have a DC path. With 1e15 the shunts made a third of standby_nw at tt. The current tolerance is lowered from its 1 pA default,
* because the standby currents at tt are below 1 pA and the operating point
* would otherwise stop short of them.
.option rshunt=1e17 abstol=1e-16

* SUPPLIES
* A and SLEEP_N come from sources of their own, so only the cell's VDDH is
* counted.
Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Vvss vss 0 0

* STIMULUS
* The DC values of Va and Vhold are altered for each operating point and each
* wake run. The switch holds Y at Vhold for every operating point and opens at
* 1 ns, so each wake run starts from the standby operating point with Y at the
* level opposite to its final one. SLEEP_N rises at 2 ns.
Va a 0 DC 0
Vsleep sleep_n 0 DC 0 PWL(0 0 2n 0 2.05n {vddh})
Vhold hold 0 DC 0
Vrelease release 0 PWL(0 1 1n 1 1.05n 0)
Shold y hold release 0 hold
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e15

* DEVICE UNDER TEST
Xdut a sleep_n y vdd vddh vss LSSLP_X1
Cload y 0 10f

.tran 10p 202n 0 100p

.control
set num_threads=1

* STANDBY OPERATING POINTS
* VDDH power and the current into Y, positive into the cell, for both input
* states with Y held at 0 and at VDDH. The levels are kept in string variables,
* because the vectors of one plot are out of scope in the next.
op
let vdd_level = v(vdd)
let vddh_level = v(vddh)
set vdd_volts = "$&vdd_level"
set vddh_volts = "$&vddh_level"

let standby_a0_ylow_nw = -i(vvddh) * $vddh_volts * 1e9
let y_current_a0_ylow_na = -i(vhold) * 1e9
print standby_a0_ylow_nw y_current_a0_ylow_na

alter vhold dc = $vddh_volts
op
let standby_a0_yhigh_nw = -i(vvddh) * $vddh_volts * 1e9
let y_current_a0_yhigh_na = -i(vhold) * 1e9
print standby_a0_yhigh_nw y_current_a0_yhigh_na

alter va dc = $vdd_volts
op
let standby_a1_yhigh_nw = -i(vvddh) * $vddh_volts * 1e9
let y_current_a1_yhigh_na = -i(vhold) * 1e9
print standby_a1_yhigh_nw y_current_a1_yhigh_na

alter vhold dc = 0
op
let standby_a1_ylow_nw = -i(vvddh) * $vddh_volts * 1e9
let y_current_a1_ylow_na = -i(vhold) * 1e9
print standby_a1_ylow_nw y_current_a1_ylow_na

* WAKE
* From SLEEP_N rising through half VDDH to Y's last crossing of half VDDH.
* With A = 0, Y starts at VDDH and must end at 0, and with A = 1 the reverse.
let half_vddh = $vddh_volts / 2
set half_vddh_volts = "$&half_vddh"

alter va dc = 0
alter vhold dc = $vddh_volts
run
meas tran wake_a0 TRIG v(sleep_n) VAL=$half_vddh_volts RISE=1 TARG v(y) VAL=$half_vddh_volts CROSS=LAST
meas tran wake_a0_y_end FIND v(y) AT=200n

alter va dc = $vdd_volts
alter vhold dc = 0
run
meas tran wake_a1 TRIG v(sleep_n) VAL=$half_vddh_volts RISE=1 TARG v(y) VAL=$half_vddh_volts CROSS=LAST
meas tran wake_a1_y_end FIND v(y) AT=200n

echo "wake_vddh = $vddh_volts"
.endc

.end
