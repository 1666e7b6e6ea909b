Level-up shifter bench, A at 1 MHz from sg13g2_inv_1, Y on 10 fF

* Run with benches/run_bench.sh, which puts the models, .temp, the vdd and vddh
* parameters and the cell's netlist ahead of this deck and names the cell on
* the Xdut line. The kit's inverter is found through the sourcepath that the
* kit's .spiceinit sets.
.include sg13g2_stdcell.spice

* Every node gets 1e17 ohm to ground, as in the standby bench, so that a
* floating net has a DC path.
.option rshunt=1e17

* SUPPLIES
* The driver has a supply of its own, so its current is not counted.
Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Vvss vss 0 0
Vdriver vdriver 0 {vdd}

* STIMULUS
* The driver inverts, so A rises at 100 ns and falls at 600 ns of every period.
* ngspice starts the transient from Vin's DC value, so it equals the first
* pulse level. The leakage operating points alter it.
Vin a_n 0 DC {vdd} PULSE({vdd} 0 100n 50p 50p 499.95n 1u)
Xdriver a a_n vdriver 0 sg13g2_inv_1

* DEVICE UNDER TEST
Xdut a y vdd vddh vss LSDIO_X1
Cload y 0 10f

* The step is held to 50 ps. With 1 ns the rising delay of LSDCVS_X1 at ss read
* 5% short of a 20 ps run.
.tran 10p 2.05u 0 50p

.control
set num_threads=1
run

* DELAY AND POWER
* Both are taken in the second period, away from the operating point.
let vdd_level = v(vdd)[0]
let vddh_level = v(vddh)[0]
let half_vdd = vdd_level / 2
let half_vddh = vddh_level / 2
meas tran t_rise TRIG v(a) VAL=$&half_vdd TD=1u RISE=1 TARG v(y) VAL=$&half_vddh TD=1u RISE=1
meas tran t_fall TRIG v(a) VAL=$&half_vdd TD=1u FALL=1 TARG v(y) VAL=$&half_vddh TD=1u FALL=1
meas tran i_vdd AVG i(vvdd) FROM=1u TO=2u
meas tran i_vddh AVG i(vvddh) FROM=1u TO=2u

let delay_rise_ns = t_rise * 1e9
let delay_fall_ns = t_fall * 1e9
let power_vdd_uw = -i_vdd * vdd_level * 1e6
let power_vddh_uw = -i_vddh * vddh_level * 1e6
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "power_vdd_uw = $&power_vdd_uw"
echo "power_vddh_uw = $&power_vddh_uw"

* LEAKAGE
* Vin's DC value sets A for each operating point. The level is kept in a
* string variable, because the vectors of the transient are out of scope
* once op has made its own plot.
set vdd_volts = "$&vdd_level"
set vddh_volts = "$&vddh_level"

alter vin dc = 0
op
let leakage_a1_nw = -(i(vvdd) * $vdd_volts + i(vvddh) * $vddh_volts) * 1e9
echo "leakage_a1_nw = $&leakage_a1_nw"

alter vin dc = $vdd_volts
op
let leakage_a0_nw = -(i(vvdd) * $vdd_volts + i(vvddh) * $vddh_volts) * 1e9
echo "leakage_a0_nw = $&leakage_a0_nw"
.endc

.end
