LSSLP_X1 wake crosscheck from the standby operating point, Y held opposite its final level until 1 ns

* Run by benches/crosscheck.py in the same way as benches/crosscheck_shifter.sp.
* The start is that of benches/standby_slp.sp. The switch holds Y at Vhold
* for the operating point and opens at 1 ns, and SLEEP_N rises at 2 ns.
.option rshunt=1e17 abstol=1e-16

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Vvss vss 0 0

* STIMULUS
* The first run has A = 0 with Y held at VDDH, the second A = 1 with Y held
* at 0.
Va a 0 DC 0
Vsleep sleep_n 0 DC 0 PWL(0 0 2n 0 2.05n {vddh})
Vhold hold 0 DC {vddh}
Vrelease release 0 PWL(0 1 1n 1 1.05n 0)
Shold y hold release 0 hold
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e15

* DEVICE UNDER TEST
Xdut a sleep_n y vdd vddh vss LSSLP_X1
Cload y 0 10f

.tran 1p 202n 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wake_a0.txt v(sleep_n) v(y)

* The level is kept in a string variable, because alter takes no vector.
let vdd_level = v(vdd)[0]
set vdd_volts = "$&vdd_level"
alter va dc = $vdd_volts
alter vhold dc = 0
run
wrdata wake_a1.txt v(sleep_n) v(y)
.endc

.end
