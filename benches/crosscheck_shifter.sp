Level-up shifter crosscheck, one rising and one falling A edge from sg13g2_inv_1, Y on 10 fF

* Run by benches/crosscheck.py, which puts the models, .temp, the vdd and vddh
* parameters and the cell's netlist ahead of this deck and writes the Xdut
* line from the cell's ports. The waveform is read in Python, so this deck
* has no measures.
.include sg13g2_stdcell.spice

* SUPPLIES
* The driver and SLEEP_N have supplies of their own, so their current is not
* counted. SLEEP_N is left unconnected on cells without it.
Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Vvss vss 0 0
Vdriver vdriver 0 {vdd}
Vsleep sleep_n 0 {vddh}

* STIMULUS
* One period of the study's input, with A rising at 100 ns and falling at
* 600 ns. The run starts from the operating point with A low and ends at 1 us.
Vin a_n 0 PWL(0 {vdd} 100n {vdd} 100.05n 0 600n 0 600.05n {vdd})
Xdriver a a_n vdriver 0 sg13g2_inv_1

* DEVICE UNDER TEST
Xdut a y vdd vddh vss LSDIO_X1
Cload y 0 10f

* The step is held to 20 ps, against 1 ns in the study, so the edges are
* taken on another time grid.
.tran 1p 1u 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(a) v(y) i(vvdd) i(vvddh)
.endc

.end
