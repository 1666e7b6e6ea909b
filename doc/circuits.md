# Circuits

Every Ivlift cell takes its inputs from the 1.2 V core and drives a 3.3 V output, except LSDN_X1, which shifts down. The up-shifters follow the circuits of "Design of Low Power Level Shifter for Multi Supply Voltage System Using MTCMOS", re-sized for SG13G2.

We use two device families. Any device whose nodes can reach 3.3 V is a thick-oxide `sg13_hv_nmos` or `sg13_hv_pmos` with L of 0.45 um or more. The input inverters and every other device that only sees VDD are `sg13_lv_nmos` and `sg13_lv_pmos`. The kit has no high-threshold thin-oxide device, so wherever the paper uses one we use the thick-oxide device, and the study report names each such substitution.

| cell | function | state |
|---|---|---|
| LSDCVS_X1 | Y = A | built |
| LSDIO_X1 | Y = A | built at 34 sites, not proven least |
| LSDIO_X2 | Y = A, twice the output drive | not built yet |
| LSSLP_X1 | Y = A while SLEEP_N = 1, high impedance while SLEEP_N = 0 | schematic and sizing; no layout yet |
| LSNAND2_X1 | Y = !(A & B) | not built yet |
| LSNOR2_X1 | Y = !(A \| B) | not built yet |
| LSNAND3_X1 | Y = !(A & B & C) | not built yet |
| LSAOI21_X1 | Y = !((A1 & A2) \| B) | not built yet |
| LSOAI21_X1 | Y = !((A1 \| A2) & B) | not built yet |
| LSDN_X1 | Y = !A | not built yet |

## LSDCVS_X1

The conventional DCVS shifter of the paper's Figure 2, with 8 devices. An LV inverter makes AN from A. Two HV NMOS pull-downs, one driven by A and one by AN, pull the two sides of a cross-coupled HV PMOS pair, which restores the high side to VDDH. An HV inverter on VDDH drives Y.

The pull-downs are as wide as one thick-oxide finger allows against minimum cross-coupled PMOS, because the contention at N1 and N2 sets how low VDD may go. The output inverter is small, since it drives only 10 fF in the study.

| device | kind | W (um) | L (um) |
|---|---|---|---|
| MNI, MPI | thin NMOS, PMOS | 0.3, 0.6 | 0.13 |
| MN1, MN2 | thick NMOS | 2.29 | 0.45 |
| MP1, MP2 | thick PMOS | 0.3 | 0.45 |
| MNO, MPO | thick NMOS, PMOS | 0.6, 1.2 | 0.45 |

`make sizing` runs benches/sizing_lsdcvs_x1.sp on the schematic with an ideal 50 ps input edge and 10 fF on Y. These are its delays, A at half VDD to Y at half VDDH.

| corner | rising (ns) | falling (ns) |
|---|---|---|
| tt, 25 C, 1.2 V / 3.3 V | 0.290 | 0.486 |
| ss, 125 C, 1.08 V / 3.0 V | 0.652 | 0.915 |

The same bench gives 0.527 ns and 0.629 ns for the kit's sg13g2_LevelUp at tt and 27 C, against the 0.56 ns and 0.64 ns the plan states for that cell (`make reference`). The layout is placed and routed by cellgen's solver at its proven least width of 23 sites (11.04 um by 7.56 um), with MN1 folded in two so that it clears the L band of the upper half. signoff measures 83.46 um2, within the 95.2 um2 row.

## LSDIO_X1 and LSDIO_X2

LSDIO_X1 follows the paper's Figure 3. The received text of the paper has no figures, so the circuit is built from its description of each device's role, with its device names. An LV inverter (MNI, MPI) makes AN from A. Thick NMOS pull-downs MN1 and MN2 pull the conversion nodes NH and NL. Each node's pull-up is a stack of three thick PMOS from VDDH: a diode-connected load (MP5, MP6), one device of the cross-coupled pair (MP3, MP4) and a device driven from the input side (MP1, MP2). The input-driven device sits in the pull-up that its own pull-down fights, so it conducts less while that node falls. NH only reaches VDDH less one threshold, so the output inverter has a stacked thick PMOS pull-up (MP7, MP8) that stays off at that level, and a thick NMOS pull-down (MN3).

| device | kind | W (um) | L (um) | role |
|---|---|---|---|---|
| MNI, MPI | thin NMOS, PMOS | 0.3, 1.2 | 0.13 | input inverter on VDD |
| MN1, MN2 | thick NMOS | 2.44 | 0.45 | pull-downs of NH and NL |
| MP1, MP2 | thick PMOS | 0.45 | 0.45 | input-driven weakening devices |
| MP3, MP4 | thick PMOS | 0.45 | 0.45 | cross-coupled pair |
| MP5, MP6 | thick PMOS | 2.44 | 0.45 | diode-connected loads |
| MP7, MP8 | thick PMOS | 0.35 | 0.45 | stacked output pull-up |
| MN3 | thick NMOS | 1.2 | 0.45 | output pull-down |

The paper draws its pull-up and sleep devices as high-threshold transistors (its Figure 4 text says so for the pull-up network and MP9). The kit has no high-threshold thin device, and every one of these devices sees VDDH, so each is `sg13_hv_pmos`: MP1 to MP8 here, and MP1 to MP10 and MPS in LSSLP_X1. The paper's low-threshold pull-downs become `sg13_hv_nmos` for the same reason.

Sizing trades the cold low-VDD points against the slow corner's delay, and we kept the delay. The wide diode loads with narrow MP1 and MP3 charge NH quickly at ss 125 C, and MP1, with its gate at 1.08 V, cuts the pull-up it fights about fivefold there. At 0.7 V it cuts it only about twofold, and at ss -40 C MN1 then sinks 1.5 uA at NH = 2.0 V against 4.3 uA from the pull-up, so the cell does not switch. MN3 is wide against the narrow output stack, so Y falls early on NH's slow rising edge. Of 801 sizings run on the schematic, six switched at ss -40 C and 0.7 V, all of 17 fingers and with ss delays of 6.9 to 8.8 ns, and none with an ss delay of 2.05 ns or less switched at ss 25 C and 0.7 V.

| sizing | fingers | ss 125 C 1.08 V delay (ns) | lowest VDD switched at ss -40 C |
|---|---|---|---|
| MN1, MN2 2.0; MP5 0.3 / 0.58; MN3 1.0 | 13 | 3.88 | 0.9 V |
| MN1, MN2 4.9; MP5 two in series, 0.4 / 0.45; MP1 0.4 / 0.58 | 17 | 6.90 | 0.7 V (48 ns) |
| MN1, MN2 4.9; MP5 two in series, 0.3 / 0.58; MN3 1.2 | 17 | 8.10 | 0.7 V (39 ns) |
| MN1, MN2 2.4; MP5 three in series, 2.4 / 0.58 | 17 | 1.73 | 0.9 V |
| MN1, MN2 3.6; MP5 1.8; MP1 0.6 | 15 | 1.90 | 0.9 V |
| chosen | 13 | 1.70 | 0.9 V (0.8 V in 3.4 ns) |

The layout is 34 sites wide (16.32 um by 7.56 um, 123.38 um2), over the 120 um2 row. cellgen's solver does not finish this cell (design review B11), so its placement, with MN1, MN2, MP5 and MP6 folded in two, comes from a search that offered placements of the solver's placement model and routed each with `cellbrute --route`. `make cells` routes cells/LSDIO_X1.place with cellbrute and draws the result with cellgen. The placement model refutes 28 sites, so 29 to 33 sites are neither found nor excluded. signoff's drc, lvs, abutment, lef and original pass, but its logic check at the slow corner finds Y still at 2.348 V 1.8 ns after A falls on the extracted netlist, against a falling delay of 1.70 ns on the schematic, so the wiring adds enough to put the 2.0 ns row at risk there.

LSDIO_X2 doubles the output stage. Its area row alone does not hold its timing and power, because study_dio simulates LSDIO_X1, so it gets its own bench, study_dio_x2, held to the same rows as LSDIO_X1.

## LSSLP_X1

LSSLP_X1 is the paper's Figure 4 circuit, LSDIO_X1's stages with sleep devices. The header needs a 3.3 V gate level to turn off, so SLEEP_N is a VDDH-domain input, and an HV inverter (MNS, MPS) on the real VDDH rail makes the headers' gate signal SLB. The main header MP9 feeds the diode loads from a virtual rail VV, and in standby MND discharges VV. A header that fails to turn off therefore draws a large current through MND. The output pull-up has its own header MP10 on a rail VO with no discharge device, and the thick NMOS footer MNF under MN3 opens in standby, so Y is high impedance while SLEEP_N = 0.

The inner nodes reach VV only through PMOS, so in standby they stop about one threshold above it and decay by leakage over tens of microseconds. The standby figures are therefore taken at the standby operating point. With a shared, discharged rail the output PMOS gate would fall near 0 V in standby, and a second driver holding Y at 3.3 V would push current from Y through the output PMOS into the rail. The separate header MP10 prevents that, and the standby bench measures the current at Y with Y held at 0 and at VDDH.

| device | kind | W (um) | L (um) | role |
|---|---|---|---|---|
| MNI, MPI | thin NMOS, PMOS | 0.3, 1.0 | 0.13 | input inverter on VDD |
| MN1 | thick NMOS | 4.88 (2 fingers) | 0.45 | pull-down of NH |
| MN2 | thick NMOS | 2.44 | 0.45 | pull-down of NL |
| MP1, MP2 | thick PMOS | 0.8, 0.6 | 0.45 | input-driven weakening devices |
| MP3, MP4 | thick PMOS | 1.5, 0.3 | 0.45 | cross-coupled pair |
| MP5, MP6 | thick PMOS | 2.44, 0.6 | 0.45 | diode-connected loads on VV |
| MP7, MP8 | thick PMOS | 0.3 | 0.45 | stacked output pull-up on VO |
| MN3 | thick NMOS | 1.5 | 0.45 | output pull-down |
| MNS, MPS | thick NMOS, PMOS | 0.3 | 0.45 | sleep inverter on VDDH, makes SLB |
| MP9 | thick PMOS | 2.44 | 0.45 | main header, one finger and one gate contact |
| MND | thick NMOS | 0.3 | 0.45 | discharges VV in standby |
| MP10 | thick PMOS | 1.8 | 0.45 | output header, no discharge device |
| MNF | thick NMOS | 2.44 | 0.45 | footer under MN3, open in standby |

The two halves of the conversion stage are sized apart. The NL side is weak (MP4 0.3 um, MP6 0.6 um), so MN2 wins at low VDD, and the NH side is strong (MP5 2.44 um, MP3 1.5 um), so NH rises fast for the output's falling edge. A weak load makes wake-up slow with A = 0, because Y is driven falsely high until the inner nodes settle through the loads: one sizing with weak pull-ups woke in 5.01 ns at ss, over the 5 ns row. The cold 0.7 V points miss as in LSDIO_X1. MN1 of 12.25 um recovered neither of them, and MN1 of 24.5 um (10 fingers) recovered ss 25 C (21 ns) but not ss -40 C, with an ss delay of 3.15 ns.

| sizing | fingers | ss delay (ns) | wake_ns tt / ss |
|---|---|---|---|
| conversion PMOS 0.5 um, MP7 and MP8 2.0 um | 19 | 5.85 | 3.13 / 2.10 |
| weak pull-ups | 19 | 6.41 | 3.10 / 5.01 |
| weak pull-ups, MN1 and MN2 4.9 um | 21 | 7.94 | 3.61 / 6.47 |
| LSDIO_X1's sizing with the sleep devices | 19 | 1.88 | 1.04 / 0.99 |
| chosen | 20 | 1.63 | 0.89 / 1.19 |

## Sizing results

`make sizing` runs the benches on the schematics and judges them against the locked rows (benches/sizing.py). The figures below come from its run on the commit that adds these cells. A is driven at 1 MHz through the kit's sg13g2_inv_1 on a supply of its own, and Y drives 10 fF. Power and leakage are the sum over VDD and VDDH, leakage is the larger of A = 0 and A = 1, and the low-VDD points have VDDH at 3.3 V.

| point | LSDIO_X1 rise / fall (ns) | power (uW) | leakage (nW) | LSSLP_X1 rise / fall (ns) | power (uW) | leakage (nW) |
|---|---|---|---|---|---|---|
| tt, 25 C, 1.2 V / 3.3 V | 0.657 / 1.02 | 0.321 | 0.0588 | 0.789 / 0.954 | 0.383 | 0.052 |
| ss, 125 C, 1.08 V / 3.0 V | 1.19 / 1.70 | 0.266 | 0.634 | 1.39 / 1.63 | 0.319 | 0.663 |
| tt, 25 C, 1.0 V | 0.824 / 1.11 | 0.324 | 0.0411 | 0.940 / 1.07 | 0.392 | 0.0367 |
| tt, 25 C, 0.9 V | 1.07 / 1.22 | 0.334 | 0.0339 | 1.17 / 1.21 | 0.401 | 0.0306 |
| tt, 25 C, 0.7 V | 10.7 / 8.45 | 0.913 | 0.0225 | 19.5 / 3.57 | 1.46 | 0.0207 |
| ss, -40 C, 1.0 V | 0.893 / 1.27 | 0.296 | 0.00215 | 1.07 / 1.28 | 0.356 | 0.00179 |
| ss, -40 C, 0.9 V | 1.27 / 1.47 | 0.310 | 0.00135 | 1.55 / 1.57 | 0.375 | 0.00113 |
| ss, -40 C, 0.7 V | does not switch | | | does not switch | | |
| ss, 25 C, 1.0 V | 1.07 / 1.38 | 0.310 | 0.00351 | 1.22 / 1.38 | 0.375 | 0.00311 |
| ss, 25 C, 0.9 V | 1.52 / 1.66 | 0.325 | 0.00231 | 1.65 / 1.62 | 0.388 | 0.00212 |
| ss, 25 C, 0.7 V | does not switch | | | does not switch | | |
| ss, 125 C, 1.0 V | 1.32 / 1.55 | 0.333 | 0.598 | 1.46 / 1.48 | 0.405 | 0.660 |
| ss, 125 C, 0.9 V | 1.80 / 1.78 | 0.345 | 0.523 | 1.82 / 1.70 | 0.416 | 0.598 |
| ss, 125 C, 0.7 V | 22.1 / 26.9 | 1.36 | 0.399 | 29.1 / 5.45 | 1.50 | 0.496 |

Both cells meet the delay, power and leakage rows at the corners' own supplies, and switch within 50 ns at 10 of the 12 low-VDD points. The two misses stand in signoff/pending.

LSSLP_X1 at the standby operating point (SLEEP_N = 0), with each figure the largest over both input states and, for standby_nw and y_off_na, Y held at 0 and at VDDH:

| corner | standby_nw (nW) | y_off_na (nA) | wake_ns, A = 0 / A = 1 |
|---|---|---|---|
| tt, 25 C, 1.2 V / 3.3 V | 0.00282 | 0.000101 | 0.887 / 0.720 |
| ss, 125 C, 1.08 V / 3.0 V | 0.401 | 0.0338 | 0.218 / 1.19 |

With MP9's gate cut onto a floating net the same bench gives 568,480 nW at tt and 324,925 nW at ss, because the floating gate is pulled low and the header conducts into MND.

The largest y_off_na at ss is a current out of Y with Y held at 0 (-33.8 pA), so the magnitude decides it (design review RC3). benches/y_off_hand_sum.py solves each off device on the output net alone at its own terminal voltages and adds up their currents into Y, as a hand sum would. At ss 125 C the sum is within 0.3% of the bench in every state (33.786 pA against 33.785 pA for the largest).

## Level-shifting gates

Not built yet. LSNAND2_X1, LSNOR2_X1, LSNAND3_X1, LSAOI21_X1 and LSOAI21_X1 replace the differential pull-down of the shifter by two complementary HV NMOS networks, one for the function and one for its complement. Each input has its own LV inverter. Until the study has chosen a topology, the gates use the DCVS pull-up of LSDCVS_X1.

## LSDN_X1

Not built yet. LSDN_X1 is an inverter built from thick-oxide devices on VDD, so its gate can take a 3.3 V input. The cell has no VDDH pin, although A swings from 0 to VDDH. The signoff configuration gives A that level (`levels = {A = [0, "vddh"]}`), the characteriser drives A with 0 to VDDH ramps and half-VDDH thresholds, and Liberty and the datasheet state the input level.
