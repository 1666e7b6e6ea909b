# Circuits

Every Ivlift cell takes its inputs from the 1.2 V core and drives a 3.3 V output, except LSDN_X1, which shifts down. The up-shifters follow the circuits of "Design of Low Power Level Shifter for Multi Supply Voltage System Using MTCMOS", re-sized for SG13G2.

We use two device families. Any device whose nodes can reach 3.3 V is a thick-oxide `sg13_hv_nmos` or `sg13_hv_pmos` with L of 0.45 um or more. The input inverters and every other device that only sees VDD are `sg13_lv_nmos` and `sg13_lv_pmos`. The kit has no high-threshold thin-oxide device, so wherever the paper uses one we use the thick-oxide device, and the study report names each such substitution.

VDD must be up before or together with VDDH. While VDDH is up and VDD is off, Y is at no valid level and an awake shifter draws static current from VDDH.

| cell | function | state |
|---|---|---|
| LSDCVS_X1 | Y = A | built |
| LSDIO_X1 | Y = A | built at 31 sites, proven least, sized on its extraction |
| LSDIO_X2 | Y = A, twice the output drive | not built yet |
| LSSLP_X1 | Y = A while SLEEP_N = 1, high impedance while SLEEP_N = 0 | built at 38 sites by the solver, not proven least |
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
| MN1, MN2 | thick NMOS | 4.88 (2 fingers) | 0.45 | pull-downs of NH and NL |
| MP1, MP2 | thick PMOS | 1.2, 0.3 | 0.45 | input-driven weakening devices |
| MP3, MP4 | thick PMOS | 1.4, 0.72 | 0.45 | cross-coupled pair |
| MP5, MP6 | thick PMOS | 2.44 | 0.45 | diode-connected loads |
| MP7, MP8 | thick PMOS | 0.3 | 0.45 | stacked output pull-up |
| MN3 | thick NMOS | 1.2 | 0.45 | output pull-down |

The paper draws its pull-up and sleep devices as high-threshold transistors (its Figure 4 text says so for the pull-up network and MP9). The kit has no high-threshold thin device, and every one of these devices sees VDDH, so each is `sg13_hv_pmos`: MP1 to MP8 here, and MP1 to MP10 and MPS in LSSLP_X1. The paper's low-threshold pull-downs become `sg13_hv_nmos` for the same reason.

### Sizing on the extraction

LSDIO_X1 is sized on the netlist that `signoff extract` writes from its layout, with the wire resistance and capacitance that signoff/ivlift.toml asks for (`parasitics = "rc"`). That netlist is the one signoff's own checks simulate. The schematic sizing of issue 7 (candidate c0 below) met every row on the schematic with a falling delay of 1.70 ns at ss 125 C, but on its 29-site extraction the same edge takes 2.66 ns. With the wiring capacitors deleted from that netlist it takes 1.31 ns, and with the diffusion areas and perimeters also removed 1.71 ns, so the wiring capacitance makes the whole difference.

The falling edge is NH charging through the three-PMOS stack. The diode-connected MP5 leaves DH near 2.0 V at ss 125 C and XH sits near 1.8 V, with every well at VDDH, so MP1 and MP3 conduct with little overdrive. On candidate c1 the falling edge of A also couples NH down to -0.29 V through MN1 and the wiring, and NH then rises at about 0.9 V/ns until MN3 pulls Y down. Anything that speeds this edge, a wider MP1, MP3 or MP5, also strengthens the pull-up that MN1 has to overcome at VDD 0.7 V, and ss 125 C at 0.7 V is a binding point of dio_low_vdd_slow. At 0.7 V the rising edge waits for MN1 to pull NH below about 2.0 V, where MP4 turns on and NL rises to cut MP3 off.

We drew every candidate with cellgen (`make build/gds/LSDIO_X1.gds`, or cellgen with the same options on a copy of the schematic), extracted it with `signoff extract` and ran benches/shifter.sp at all 14 points through `run_bench.sh --netlist`. Candidates were first screened on a copy of an earlier extraction whose device widths, diffusion areas and perimeters were scaled in proportion by a scratch script, with the wiring kept. That screen was only a guide, because every change of size moves the solver's placement and wiring. For example c5 and c12 were predicted at about 1.70 and 1.73 ns at ss and measured 2.13 and 2.14 ns, with 8.6 fF of wiring on NH against 6.3 fF on c4.

The candidates below are named in the order they were run, and sizes are W in um with L at 0.45 um. Delays are the larger of rise and fall, power is the sum over VDD and VDDH at 1 MHz, and leakage is the larger input state.

| candidate | sizes changed from c0 | sites (um2) | tt delay (ns) | ss delay (ns) | tt / ss power (uW) | tt / ss leakage (nW) |
|---|---|---|---|---|---|---|
| c0 | the issue 7 sizing (MN1, MN2, MP5, MP6 2.44; MP1 to MP4 0.45; MP7, MP8 0.35) | 29 (105.23) | 1.49 | 2.66 | 0.445 / 0.375 | 0.0588 / 0.634 |
| c1 | MN1 4.88; MP1 0.8; MP2 0.3; MP3 1.6; MP4 0.3 | 31 (112.49) | 1.33 | 2.25 | 0.501 / 0.420 | 0.0589 / 0.676 |
| c2 | MN1, MN2, MP5 4.88; MP1 0.8; MP2 0.3; MP3 1.6; MP4 1.2; MP7, MP8 0.3; MN3 2.0 | UNKNOWN at 32 | | | | |
| c3 | MN1, MP5 4.88; MP1 0.8; MP2 0.3; MP3 1.2; MP4 0.96; MP6 1.46; MP7, MP8 0.38; MN3 2.44 | UNKNOWN at 30 | | | | |
| c4 | MN1, MN2 4.88; MP1 1.25; MP2 0.3; MP3 1.6; MP4 0.72; MP7, MP8 0.3 | 31 (112.49) | 1.05 | 1.73 | 0.507 / 0.428 | 0.0599 / 0.759 |
| c5 | MN1, MN2 4.88; MP1 1.1; MP2 0.3; MP3 1.6; MP7, MP8 0.3; MN3 1.5 | 31 (112.49) | 1.28 | 2.13 | 0.583 / 0.490 | 0.0600 / 0.762 |
| c6 | MP1 0.48; MP2 0.3; MP3 1.2; MP4 0.54; MP5 1.46; MP6 1.95; MP7, MP8 0.3 | 29 (105.23) | 1.27 | 2.22 | 0.421 / 0.352 | 0.0588 / 0.653 |
| c7 | as c4 with MP1 1.1 | 31 (112.49) | 1.15 | 1.98 | 0.528 / 0.443 | 0.0599 / 0.754 |
| c8 | as c4 with MP1 1.2 | 31 (112.49) | 1.05 | 1.75 | 0.506 / 0.428 | 0.0599 / 0.758 |
| c9 | as c4 with MP4 0.9 | 31 (112.49) | 1.07 | 1.88 | 0.532 / 0.449 | 0.0599 / 0.759 |
| c10 | as c4 with MP1 1.15 | 31 (112.49) | 1.15 | 1.96 | 0.529 / 0.443 | 0.0599 / 0.755 |
| c11 | as c4 with MP1 1.2 and MP4 0.6 | 31 (112.49) | 1.05 | 1.73 | 0.504 / 0.426 | 0.0599 / 0.758 |
| c12 | as c4 with MP1 1.1 and MN3 1.6 | 31 (112.49) | 1.30 | 2.14 | 0.593 / 0.495 | 0.0601 / 0.765 |
| c13, chosen | as c4 with MP1 1.2 and MP3 1.4 | 31 (112.49) | 1.07 | 1.78 | 0.502 / 0.424 | 0.0599 / 0.752 |
| c14 | MN1, MN2 4.88; MP2 0.3; MP3 1.2; MP4 0.54; MP6 1.95; MP7, MP8 0.3; MP1 0.48; MP5 1.46; MN3 1.92 | UNKNOWN at 31 | | | | |
| c15 | MN1, MN2 4.88; MP2 0.3; MP3 1.2; MP4 0.54; MP6 1.95; MP7, MP8 0.3; MP1 0.6; MP5 1.46 | 31 (112.49) | 1.40 | 2.43 | 0.474 / 0.397 | 0.0598 / 0.724 |
| c16 | MN1, MN2 4.88; MP2 0.3; MP3 1.2; MP4 0.54; MP6 1.95; MP7, MP8 0.3; MP1 0.48; MP5 1.8 | 31 (112.49) | 1.42 | 2.44 | 0.469 / 0.392 | 0.0598 / 0.724 |
| c17 | MN1, MN2 4.88; MP2 0.3; MP3 1.2; MP4 0.54; MP6 1.95; MP7, MP8 0.3; MP1 0.55; MP5 1.6; MN3 1.6 | 31 (112.49) | 1.54 | 2.70 | 0.571 / 0.474 | 0.0600 / 0.734 |
| c18 | MP2 0.3; MP3 1.2; MP4 0.54; MP6 1.95; MP7, MP8 0.3; MP1 0.48; MP5 1.46; MN3 1.92 | 31 (112.49) | 1.20 | 2.06 | 0.444 / 0.370 | 0.0591 / 0.670 |
| c19 | MP2 0.3; MP3 1.2; MP4 0.54; MP6 1.95; MP7, MP8 0.3; MP1 0.6; MP5 1.46 | 29 (105.23) | 1.22 | 2.03 | 0.421 / 0.351 | 0.0588 / 0.656 |
| c20 | MP2 0.3; MP3 1.2; MP4 0.54; MP6 1.95; MP7, MP8 0.3; MP1 0.48; MP5 1.8 | 29 (105.23) | 1.24 | 2.07 | 0.418 / 0.350 | 0.0588 / 0.655 |
| c21 | MP2 0.3; MP3 1.2; MP4 0.54; MP6 1.95; MP7, MP8 0.3; MP1 0.55; MP5 1.6; MN3 1.6 | 29 (105.23) | 1.24 | 2.13 | 0.447 / 0.371 | 0.0590 / 0.665 |

At the low-VDD points (VDDH 3.3 V) the same candidates gave these delays in ns. No candidate switched at ss -40 C with VDD 0.7 V.

| candidate | tt 1.0 V | tt 0.9 V | tt 0.7 V | ss -40 C 1.0 V | ss -40 C 0.9 V | ss 25 C 1.0 V | ss 25 C 0.9 V | ss 25 C 0.7 V | ss 125 C 1.0 V | ss 125 C 0.9 V | ss 125 C 0.7 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| c0 | 1.66 | 1.83 | 18.7 | 1.98 | 2.19 | 2.19 | 2.51 | no switch | 2.38 | 2.63 | 50.1 |
| c1 | 1.46 | 1.76 | 10.5 | 1.78 | 2.18 | 1.97 | 2.25 | no switch | 2.05 | 2.48 | 22.2 |
| c4 | 1.18 | 1.35 | 14.6 | 1.44 | 1.77 | 1.56 | 1.86 | no switch | 1.69 | 2.20 | 50.7 |
| c5 | 1.47 | 1.61 | 15.6 | 1.66 | 2.12 | 1.78 | 2.23 | no switch | 1.94 | 2.54 | 44.3 |
| c6 | 1.38 | 1.61 | 19.4 | 1.63 | 1.99 | 1.79 | 2.09 | no switch | 1.93 | 2.49 | 50.9 |
| c7 | 1.34 | 1.49 | 12.2 | 1.58 | 1.85 | 1.66 | 1.95 | no switch | 1.78 | 2.29 | 35.9 |
| c8 | 1.19 | 1.36 | 13.6 | 1.45 | 1.77 | 1.56 | 1.85 | no switch | 1.69 | 2.19 | 45.6 |
| c9 | 1.25 | 1.46 | 14.6 | 1.53 | 1.83 | 1.66 | 2.00 | no switch | 1.79 | 2.26 | 48.2 |
| c10 | 1.33 | 1.48 | 13.0 | 1.58 | 1.83 | 1.65 | 1.96 | no switch | 1.78 | 2.30 | 40.3 |
| c11 | 1.18 | 1.35 | 13.9 | 1.43 | 1.77 | 1.55 | 1.85 | no switch | 1.69 | 2.18 | 48.3 |
| c12 | 1.48 | 1.64 | 14.6 | 1.68 | 2.14 | 1.80 | 2.25 | no switch | 1.95 | 2.56 | 39.0 |
| c13, chosen | 1.21 | 1.38 | 12.2 | 1.49 | 1.79 | 1.59 | 1.91 | no switch | 1.71 | 2.18 | 38.1 |
| c15 | 1.56 | 1.71 | 5.23 | 1.89 | 2.18 | 1.93 | 2.31 | 426 | 2.10 | 2.35 | 9.09 |
| c16 | 1.54 | 1.71 | 5.59 | 1.83 | 2.17 | 2.03 | 2.31 | 286 | 2.16 | 2.31 | 9.20 |
| c17 | 1.70 | 1.96 | 6.67 | 2.13 | 2.45 | 2.32 | 2.56 | 479 | 2.47 | 2.54 | 11.2 |
| c18 | 1.35 | 1.63 | 21.7 | 1.63 | 1.96 | 1.77 | 2.20 | no switch | 1.90 | 2.64 | 57.4 |
| c19 | 1.33 | 1.55 | 36.4 | 1.59 | 1.92 | 1.70 | 2.12 | no switch | 1.85 | 2.55 | 84.7 |
| c20 | 1.38 | 1.59 | 31.4 | 1.65 | 1.94 | 1.74 | 2.16 | no switch | 1.90 | 2.58 | 83.8 |
| c21 | 1.36 | 1.59 | 39.9 | 1.60 | 1.95 | 1.73 | 2.21 | no switch | 1.94 | 2.68 | 93.0 |

Every candidate without a fold that the solver placed at 29 sites (c0, c6, c19 to c21) misses dio_delay at ss, and each of them also misses the 0.7 V point at ss 125 C. The scaled screen of c0 and c6 found no unfolded sizing that met both, and c18, also unfolded, took 31 sites. A weaker NH pull-up with both pull-downs folded (c15 to c17) switches at ss 25 C and 0.7 V, after 286 to 479 ns, but misses dio_delay at ss by 0.43 to 0.70 ns. Folding MN1 costs two sites, and with MN2 folded as well the solver still proves 31 sites. A folded MP5 helps the falling edge most in the screen, but both layouts with it (c2, c3) stopped with the placement check answering UNKNOWN, so no width was proven and the runs failed. c14, with both pull-downs folded, stopped the same way at 31 sites. Among the 31-site candidates that hold every binding row (c7 to c11 and c13), c13 has the widest least margin:

- dio_delay: 1.78 ns at ss against 2.0 ns (0.22 ns, 11%), and 1.07 ns at tt.
- dio_power: 0.502 uW at tt and 0.424 uW at ss against 1.5 uW.
- dio_leakage: 0.752 nW at ss against 1.0 nW (25%), and 0.0599 nW at tt.
- dio_low_vdd and dio_low_vdd_slow: 38.1 ns at ss 125 C and 0.7 V against 50 ns (24%), 12.2 ns at tt and 0.7 V, and at most 2.18 ns at 0.9 V and 1.0 V.
- Not switching at ss -40 C and ss 25 C with VDD 0.7 V, as before (design review DR6). These two points stand in signoff/pending.

The candidates were drawn, extracted and run on 2026-12-20 with the benches of commit d69e500 (c0 to c13) and commit 7d0849c (c14 to c21). The figures of c13 were repeated exactly by `make sizing` on commit d7904da, which commits it.

### Layout

cellgen places and routes the chosen sizing at its proven least width of 31 sites (14.88 um by 7.56 um, 112.49 um2), with MN1 and MN2 folded in two. The placement model refutes 15 to 30 sites (30 in 25.9 deterministic s), and the full model returns OPTIMAL at 31 in 4.1 deterministic s (17.9 s) with the router's hint, as build/report/LSDIO_X1.txt lists. On this layout signoff's lvs matches 13 devices and 5 ports, its extraction carries 22.95 fF of wiring, and its logic check passes at both corners.

The area row and the delay row pull apart here. signoff judges area on the bounding box, which takes in the halves of the rails beyond the top and bottom edges, the L band's 0.24 um overhang and the substrate tie's pSD, 121.2 um2 at 31 sites, over the 120 um2 of lsdio_x1_area, so that row is a listed miss. The unfolded 29-site cell met the area row but missed dio_delay at 2.66 ns on its extraction, and no sizing that held dio_delay was placed below 31 sites.

### LSDIO_X2

LSDIO_X2 doubles the output stage. Its area row alone does not hold its timing and power, because study_dio simulates LSDIO_X1, so it gets its own bench, study_dio_x2, held to the same rows as LSDIO_X1.

## LSSLP_X1

LSSLP_X1 is the paper's Figure 4 circuit, LSDIO_X1's stages with sleep devices. The header needs a 3.3 V gate level to turn off, so SLEEP_N is a VDDH-domain input, and an HV inverter (MNS, MPS) on the real VDDH rail makes the headers' gate signal SLB. The main header MP9 feeds the diode loads from a virtual rail VV, and in standby MND discharges VV. A header that fails to turn off therefore draws a large current through MND. The output pull-up has its own header MP10 on a rail VO with no discharge device, and the thick NMOS footer MNF under MN3 opens in standby, so Y is high impedance while SLEEP_N = 0.

The inner nodes reach VV only through PMOS, so in standby they stop about one threshold above it and decay by leakage over tens of microseconds. The standby figures are therefore taken at the standby operating point. With a shared, discharged rail the output PMOS gate would fall near 0 V in standby, and a second driver holding Y at 3.3 V would push current from Y through the output PMOS into the rail. The separate header MP10 prevents that, and the standby bench measures the current at Y with Y held at 0 and at VDDH.

| device | kind | W (um) | L (um) | role |
|---|---|---|---|---|
| MNI, MPI | thin NMOS, PMOS | 0.3, 1.0 | 0.13 | input inverter on VDD |
| MN1 | thick NMOS | 4.88 (2 fingers) | 0.45 | pull-down of NH |
| MN2 | thick NMOS | 2.44 | 0.45 | pull-down of NL |
| MP1, MP2 | thick PMOS | 1.2, 0.6 | 0.45 | input-driven weakening devices |
| MP3, MP4 | thick PMOS | 1.5, 0.3 | 0.45 | cross-coupled pair |
| MP5, MP6 | thick PMOS | 2.44, 1.2 | 0.45 | diode-connected loads on VV |
| MP7, MP8 | thick PMOS | 0.5 | 0.45 | stacked output pull-up on VO |
| MN3 | thick NMOS | 1.5 | 0.45 | output pull-down |
| MNS, MPS | thick NMOS, PMOS | 0.3 | 0.45 | sleep inverter on VDDH, makes SLB |
| MP9 | thick PMOS | 2.44 | 0.45 | main header, one finger and one gate contact |
| MND | thick NMOS | 0.3 | 0.45 | discharges VV in standby |
| MP10 | thick PMOS | 1.8 | 0.45 | output header, no discharge device |
| MNF | thick NMOS | 2.44 | 0.45 | footer under MN3, open in standby |

The two halves of the conversion stage are sized apart. In the schematic sizing the NL side is weak (MP4 0.3 um, MP6 0.6 um), so MN2 wins at low VDD, and the NH side is strong (MP5 2.44 um, MP3 1.5 um), so NH rises fast for the output's falling edge. A weak load makes wake-up slow with A = 0, because Y is driven falsely high until the inner nodes settle through the loads: one sizing with weak pull-ups woke in 5.01 ns at ss, over the 5 ns row. The cold 0.7 V points miss as in LSDIO_X1. MN1 of 12.25 um recovered neither of them, and MN1 of 24.5 um (10 fingers) recovered ss 25 C (21 ns) but not ss -40 C, with an ss delay of 3.15 ns.

| sizing | fingers | ss delay (ns) | wake_ns tt / ss |
|---|---|---|---|
| conversion PMOS 0.5 um, MP7 and MP8 2.0 um | 19 | 5.85 | 3.13 / 2.10 |
| weak pull-ups | 19 | 6.41 | 3.10 / 5.01 |
| weak pull-ups, MN1 and MN2 4.9 um | 21 | 7.94 | 3.61 / 6.47 |
| LSDIO_X1's sizing with the sleep devices | 19 | 1.88 | 1.04 / 0.99 |
| schematic choice (c0 below) | 20 | 1.63 | 0.89 / 1.19 |

### Sizing on the extraction

LSSLP_X1 is sized on its rc extraction in the same way as LSDIO_X1, with a layout at 38 sites (18.24 um by 7.56 um, 137.89 um2). signoff judges lsslp_x1_area on the bounding box, 148.08 um2 at 38 sites against 140, so that row is already a listed miss, and every candidate was kept at 38 sites, where the solver's search starts. On the extraction of the schematic choice (c0) the falling edge at ss 125 C takes 2.58 ns and the rising edge 1.97 ns.

The falling edge is NH charging through four PMOS in series (MP9, MP5, MP3 and MP1), one more than in LSDIO_X1. NH reaches 0.8 V, where MN3 starts to pull Y down, 1.78 ns after A falls, although NL crosses half VDDH after 0.41 ns. The rising edge is limited by the stacked output pull-up, and MP7 and MP8 at 0.5 um take it to about 1.5 ns at ss without slowing the falling edge. The tension is the same as in LSDIO_X1. Every change that speeds NH (MP1, MP3 or MP5 wider) also strengthens the pull-up that MN1 has to overcome at VDD 0.7 V, and ss 125 C at 0.7 V is a binding point of slp_low_vdd_slow.

We screened sizings on copies of c0's extraction with the device widths, diffusion areas and perimeters scaled in proportion and the wiring kept. In a sweep of MP1 (0.8 to 2.0 um), MP2, MP3, MP4 and MP6 with MN1, MN2 and MP5 as in c0, every sizing that switched within 50 ns at ss 125 C and 0.7 V fell in 2.46 ns or more at ss. The screen put the falling edge at 2.0 ns or less, with ss 125 C and 0.7 V still under 50 ns, only with MN1 at 7.32 um (three fingers), MP5 at 4.88 um (two fingers), MP3 at 2.0 um, MP2 and MP6 at 0.3 um and MPI at 1.5 to 2.0 um, and below an MPI of 2.0 um with MN2 at 4.88 um (two fingers) as well (1.89 to 2.00 ns). A wider MPI speeds AN, and so NL. With MN1 left at 4.88 um those sizings no longer switch at ss 125 C and 0.7 V.

We drew each candidate with cellgen from 38 sites (as `make build/gds/LSSLP_X1.gds` does, on a copy of the schematic), extracted it with `signoff extract` and ran benches/shifter_slp.sp at all 14 points and benches/standby_slp.sp at tt and ss through `run_bench.sh --netlist`. Every candidate with MPI at 2.0 um or an extra finger of MN1, MN2 or MP5 stopped with the placement check at 38 sites answering UNKNOWN, so the run failed. Sizes are W in um, delays are rise / fall at ss, power and leakage are tt / ss, and wake_ns is the worse input state.

| candidate | sizes changed from c0 | sites (um2) | tt delay (ns) | ss rise / fall (ns) | ss 125 C, 0.7 V (ns) | tt / ss power (uW) | tt / ss leakage (nW) | ss standby (nW) | tt / ss wake (ns) |
|---|---|---|---|---|---|---|---|---|---|
| c0 | the schematic choice | 38 (137.89) | 1.48 | 1.97 / 2.58 | 23.3 | 0.567 / 0.474 | 0.0518 / 0.663 | 0.397 | 1.22 / 1.85 |
| c1 | MPI 2.0; MP1 1.2; MP7, MP8 0.5 | UNKNOWN at 38 | | | | | | | |
| c2 | MPI 2.0; MN1 7.32; MP1 1.2; MP3 2.0; MP5 4.88; MP7, MP8 0.5 | UNKNOWN at 38 | | | | | | | |
| c3 | MP1 1.2; MP7, MP8 0.5 | 38 (137.89) | 1.30 | 1.37 / 2.39 | 50.5 | 0.571 / 0.484 | 0.0518 / 0.673 | 0.419 | 1.25 / 1.13 |
| c4 | MPI 2.0; MN1 7.32; MN2 4.88; MP1 1.2; MP2 0.3; MP3 2.0; MP5 4.88; MP6 0.3; MP7, MP8 0.5 | UNKNOWN at 38 | | | | | | | |
| c5 | MPI 2.0; MP7, MP8 0.5 | UNKNOWN at 38 | | | | | | | |
| c6 | as c4 with MPI 1.5 | UNKNOWN at 38 | | | | | | | |
| c7 | as c4 with MPI 1.2 | UNKNOWN at 38 | | | | | | | |
| c8, chosen | MP1 1.2; MP6 1.2; MP7, MP8 0.5 | 38 (137.89) | 1.44 | 1.53 / 2.45 | 39.7 | 0.597 / 0.496 | 0.0518 / 0.660 | 0.429 | 1.40 / 1.24 |
| c9 | MP1 1.0; MP3 2.0; MP7, MP8 0.5 | 38 (137.89) | 1.44 | 1.48 / 2.50 | 43.4 | 0.605 / 0.509 | 0.0519 / 0.683 | 0.423 | 1.21 / 1.32 |
| c10 | MP1 1.2; MP6 0.9; MP7, MP8 0.5 | 38 (137.89) | 1.48 | 1.46 / 2.49 | 45.9 | 0.599 / 0.498 | 0.807 / 0.666 | 0.424 | 1.48 / 1.05 |
| c11 | MP1 1.1; MP7, MP8 0.5 | 38 (137.89) | 1.45 | 1.48 / 2.50 | 40.6 | 0.596 / 0.499 | 0.0518 / 0.671 | 0.417 | 1.22 / 1.32 |

The screen was only a guide, because every change of size moves the router's wiring. For example c3 was screened at 2.48 ns and measured at 2.39 ns. No candidate switched at ss -40 C or ss 25 C with VDD 0.7 V. Every one that was drawn met the power, leakage, standby, wake and y_off_na rows and, apart from c3 at ss 125 C and 0.7 V, the other low-VDD points. c3 falls fastest but takes 50.5 ns at ss 125 C and 0.7 V, over the 50 ns row. c8 falls fastest of the rest and keeps every other binding row:

- slp_delay: 1.44 ns at tt (0.56 ns margin) and 2.45 ns at ss, which misses by 0.45 ns. The ss point stands in signoff/pending.
- slp_power: 0.597 uW at tt and 0.496 uW at ss against 1.5 uW.
- slp_leakage: 0.660 nW at ss against 1.0 nW (34%), and 0.0518 nW at tt.
- slp_low_vdd and slp_low_vdd_slow: 39.7 ns at ss 125 C and 0.7 V against 50 ns (21%), 14.4 ns at tt and 0.7 V, and at most 2.66 ns at 0.9 V and 1.0 V.
- slp_standby_typ and slp_standby_slow: standby_nw, the power from VDDH in standby, is 0.00135 nW at tt against 0.05 nW (study run on commit 67fb04f) and 0.429 nW at ss against 0.5 nW (14%).
- slp_wake: 1.40 ns at tt and 1.24 ns at ss against 5 ns.
- slp_y_off_typ and slp_y_off_slow: 0.0000946 nA at tt against 0.015 nA and 0.0374 nA at ss against 0.15 nA.
- Not switching at ss -40 C and ss 25 C with VDD 0.7 V, as in LSDIO_X1 (design review DR6). These two points stand in signoff/pending.

Meeting slp_delay at ss needs the extra fingers of c4, c6 or c7, which cellgen cannot place at 38 sites within its limit, and at 39 sites the cell would miss lsslp_x1_area. The candidates were drawn, extracted and run on 2026-12-20 in the worktree of issue 17 on commit ede0092, with cells/LSSLP_X1.cdl changed to each. `make build/gds/LSSLP_X1.gds` and `make sizing` on commit f5e8988, which commits c8, gave the same layout and figures as the candidate run.

### The slow logic check

signoff's logic check steps the inputs every 2 ns and wants Y within 10% of its rail 1.8 ns after each step, with 2 fF on Y and ideal edges. c8 misses it at the slow corner twice. After SLEEP_N rises with A = 0, when A was 1 during standby, Y is still at 1.49 V. After A falls 2 ns after it rose, Y is still at 2.61 V. In both cases NH charges through MP9, MP5, MP3 and MP1 at about 0.85 V/ns. MP1 carries about 12 uA there, because its source sits at 1.7 V with its well at VDDH. We reran the slow corner's logic deck, the study decks at ss and ss 125 C with VDD 0.7 V, and the standby deck at ss, on copies of c8's extraction with the device widths, diffusion areas and perimeters scaled, keeping the wiring. About 80 sizings were run, and none held every row.

| change from c8 | ss delay (ns) | ss 125 C, 0.7 V (ns) | ss leakage (nW) | ss standby (nW) | logic at ss |
|---|---|---|---|---|---|
| none | 2.62 | 40.0 | 0.660 | 0.429 | misses |
| MN1 9.76, MP5 7.32, MP3 2.44, MN2 4.88, MPI 2.0, MN3 2.44, MP7 and MP8 0.4 | 1.88 | 24.5 | 1.21 | 0.583 | passes |
| as above with MPI 1.0 | 2.01 | 24.5 | 0.805 | 0.583 | passes |
| as above with MP5 4.88 | 2.04 | 17.4 | 1.19 | 0.518 | misses |
| as above with MN1 7.32 | 1.78 | 106 | 1.21 | 0.583 | passes |

Meeting the logic check takes MP5 and MP3 wide, and then MN1 must grow to keep ss 125 C at 0.7 V under 50 ns. The wide MPI leaks over slp_leakage, and the wide MP5 puts enough p+ junction on the discharged VV rail to take standby over slp_standby_slow. Such a cell would also need about six more fingers than the 38-site cell, which already misses lsslp_x1_area. We therefore kept c8, and the logic miss and slp_delay stand in signoff/pending. The screen ran on 20 December 2026 on commit bb9d73b's extraction, with scratch scripts that are not committed.

### Layout

cellgen places and routes c8 at 38 sites (18.24 um by 7.56 um, 137.89 um2), with MN1 in two fingers. At 38 sites the placement check returns OPTIMAL in 11.9 deterministic s and the full model OPTIMAL in 6.0 deterministic s with the router's hint, as build/report/LSSLP_X1.txt lists. The search starts at 38 sites, so the width is not proven least (doc/cellgen.md). The committed lef/LSSLP_X1.lef and the Liberty files do not describe this layout yet and have to be refreshed from build/lef and build/lib.

## Sizing results

The study benches study_dcvs, study_dio and study_slp run inside signoff on the rc extractions that `signoff extract` writes, and signoff judges every locked row there (benches/study.sh, doc/study.md). They run the same decks that benches/run_bench.sh runs on a candidate's netlist while sizing. A is driven at 1 MHz through the kit's sg13g2_inv_1 on a supply of its own, and Y drives 10 fF. Power and leakage are the sum over VDD and VDDH, leakage is the larger of A = 0 and A = 1, and the low-VDD points have VDDH at 3.3 V. Every node of the deck has 1e15 ohm to ground, so that a floating net has a DC path.

The tables below were measured on the layouts the sizings were chosen on. Since then the drawing stage fills ThickGateOx and pSD pieces that meet over less than their minimum width (design review P5), which moved the solver's placements. On the layouts drawn after that change (commit b9b88da, 20 December 2026), LSDIO_X1 falls in 1.84 ns at ss and 1.11 ns at tt and switches at ss 125 C, 0.7 V in 33.2 ns. LSSLP_X1 falls in 2.62 ns at ss, still over the 2.0 ns row, and 1.49 ns at tt, wakes in 1.42 ns and 1.01 ns, and keeps every other row it held.

The LSDIO_X1 figures below come from the run on commit d7904da, on its 31-site rc extraction.

| point | rise / fall (ns) | power (uW) | leakage (nW) |
|---|---|---|---|
| tt, 25 C, 1.2 V / 3.3 V | 0.851 / 1.07 | 0.502 | 0.0599 |
| ss, 125 C, 1.08 V / 3.0 V | 1.52 / 1.78 | 0.424 | 0.752 |
| tt, 25 C, 1.0 V | 1.05 / 1.21 | 0.517 | 0.0422 |
| tt, 25 C, 0.9 V | 1.35 / 1.38 | 0.530 | 0.0351 |
| tt, 25 C, 0.7 V | 12.2 / 3.36 | 1.22 | 0.602 |
| ss, -40 C, 1.0 V | 1.13 / 1.49 | 0.469 | 0.00193 |
| ss, -40 C, 0.9 V | 1.62 / 1.79 | 0.492 | 0.00121 |
| ss, -40 C, 0.7 V | does not switch | | |
| ss, 25 C, 1.0 V | 1.34 / 1.59 | 0.493 | 0.00332 |
| ss, 25 C, 0.9 V | 1.85 / 1.91 | 0.516 | 0.00243 |
| ss, 25 C, 0.7 V | does not switch | | |
| ss, 125 C, 1.0 V | 1.68 / 1.71 | 0.540 | 0.741 |
| ss, 125 C, 0.9 V | 2.18 / 1.98 | 0.562 | 0.668 |
| ss, 125 C, 0.7 V | 38.1 / 5.34 | 2.06 | 0.545 |

LSDIO_X1 meets the delay, power and leakage rows at the corners' own supplies and switches within 50 ns at 10 of the 12 low-VDD points. The two misses stand in signoff/pending. At VDD 1.0 V and below the leakage depends on the state that the cell keeps after its last edge (Shifter study, section Results).

The LSSLP_X1 figures below come from the run on commit f5e8988 (2026-12-20), on its 38-site rc extraction.

| point | rise / fall (ns) | power (uW) | leakage (nW) |
|---|---|---|---|
| tt, 25 C, 1.2 V / 3.3 V | 0.862 / 1.44 | 0.597 | 0.0518 |
| ss, 125 C, 1.08 V / 3.0 V | 1.53 / 2.45 | 0.496 | 0.660 |
| tt, 25 C, 1.0 V | 1.07 / 1.61 | 0.608 | 0.791 |
| tt, 25 C, 0.9 V | 1.39 / 1.89 | 0.629 | 0.784 |
| tt, 25 C, 0.7 V | 14.4 / 7.50 | 1.72 | 0.0205 |
| ss, -40 C, 1.0 V | 1.19 / 1.94 | 0.562 | 0.00160 |
| ss, -40 C, 0.9 V | 1.72 / 2.50 | 0.587 | 0.00101 |
| ss, -40 C, 0.7 V | does not switch | | |
| ss, 25 C, 1.0 V | 1.44 / 2.12 | 0.587 | 0.00290 |
| ss, 25 C, 0.9 V | 2.01 / 2.66 | 0.628 | 0.00208 |
| ss, 25 C, 0.7 V | does not switch | | |
| ss, 125 C, 1.0 V | 1.67 / 2.29 | 0.631 | 0.656 |
| ss, 125 C, 0.9 V | 2.24 / 2.65 | 0.662 | 0.595 |
| ss, 125 C, 0.7 V | 39.7 / 12.6 | 2.64 | 0.493 |

LSSLP_X1 misses slp_delay at ss (2.45 ns against 2.0 ns) and does not switch at the two cold 0.7 V points. The three misses stand in signoff/pending, and every other binding row holds. At VDD 1.0 V and below the leakage depends on the state that the cell keeps after its last edge (Shifter study, section Results).

The extracted LSSLP_X1 at the standby operating point (SLEEP_N = 0), with each figure the largest over both input states and, for standby_nw and y_off_na, Y held at 0 and at VDDH:

| corner | standby_nw, VDDH (nW) | y_off_na (nA) | wake_ns, A = 0 / A = 1 |
|---|---|---|---|
| tt, 25 C, 1.2 V / 3.3 V | 0.00135 | 0.0000946 | 1.40 / 0.785 |
| ss, 125 C, 1.08 V / 3.0 V | 0.429 | 0.0374 | 0.318 / 1.24 |

The standby_nw figures are from the study run on commit 67fb04f, and the other columns from the run on commit f5e8988.

On the schematic of the earlier sizing, with MP9's gate cut onto a floating net, the standby bench gave 568,480 nW at tt and 324,925 nW at ss, because the floating gate is pulled low and the header conducts into MND.

The largest y_off_na at ss is a current out of Y with Y held at 0 (-37.4 pA on the extraction, with A = 1), so the magnitude decides it (design review RC3). benches/y_off_hand_sum.py solves each off device on the output net of the schematic alone at its own terminal voltages and adds up their currents into Y, as a hand sum would. In the run of `make sizing` above the sum at ss 125 C is within 0.3% of the schematic's bench in every state (37.641 pA against 37.637 pA for the largest, with A = 1 and Y at 0).

### Hand sums of leakage and standby

benches/leakage_hand_sum.py checks leakage_nw of all three shifters and standby_nw of LSSLP_X1 in the same way, on the rc extractions. It needs them in build/handsum/extracted:

```
signoff extract signoff/ivlift.toml LSDIO_X1 LSSLP_X1 LSDCVS_X1 --to build/handsum/extracted -j 1
python3 benches/leakage_hand_sum.py
```

For each cell, corner (tt and ss) and state it runs the study deck as benches/study.sh composes it and reads the bench's value with benches/figures.py or benches/standby_figures.py. It then solves the cell's operating point once, with A, Y and SLEEP_N held at the state's levels, and adds up the supply currents device by device:

- Nets joined by a device with less than 1 mV from drain to source go into one group with the supply they reach, because such a device's current depends on the last microvolts of the solution. Two nets that the bench holds are never joined.
- Every device that touches a supply's group is solved alone at its terminal voltages, and the currents entering its terminals in the group are added. Most of the current crosses the edge of the group through an off channel (MN3 with A = 1 in LSDIO_X1, MP9 and MP10 in standby) or through a diode load that carries an off device's current. The rest enters through the bulk junctions of the thick PMOS.
- In standby every node of the group adds its 1e17 ohm to ground, because the bench puts that resistance on every node.
- The figure is each supply's current times its voltage, the largest over the states.

A state must agree within 5%, so a factor of 2 fails, and so do a swapped Y level in standby (16% to 26% apart) and a swapped A at ss with Y at 0 (9%). In the run on commit 57a8b89 the sum agreed within 0.2% in every state:

| cell | figure | tt bench / hand sum (nW) | ss bench / hand sum (nW) |
|---|---|---|---|
| LSDCVS_X1 | leakage_nw | 0.034103 / 0.0341 | 0.35241 / 0.3524 |
| LSDIO_X1 | leakage_nw | 0.059876 / 0.059871 | 0.75086 / 0.75085 |
| LSSLP_X1 | leakage_nw | 0.051767 / 0.051759 | 0.65982 / 0.65981 |
| LSSLP_X1 | standby_nw | 0.001351 / 0.0013512 | 0.4287 / 0.4287 |

The sums show where the current goes:

- With A = 1 the thin input PMOS MPI is off across VDD and draws most of the awake leakage. In LSDIO_X1 at ss it takes 466 pA, or 0.50 nW of 0.75 nW.
- In standby at ss with A = 1 and Y at 0, VDDH gives 143 pA. MP9 takes 42 pA and MP10 28 pA, and the junctions of the other thick PMOS on the VDDH well take most of the rest.
- The shunt sits on the internal nodes of each device model as well, and enters each thick PMOS bulk on VDDH that way. With 1e15 ohm, as the benches first had, it made about a third of standby_nw at tt (0.00199 nW against 0.00135 nW with 1e17), so the benches use 1e17 ohm.

## Level-shifting gates

Not built yet. LSNAND2_X1, LSNOR2_X1, LSNAND3_X1, LSAOI21_X1 and LSOAI21_X1 replace the differential pull-down of the shifter by two complementary HV NMOS networks, one for the function and one for its complement. Each input has its own LV inverter. Until the study has chosen a topology, the gates use the DCVS pull-up of LSDCVS_X1.

## LSDN_X1

Not built yet. LSDN_X1 is an inverter built from thick-oxide devices on VDD, so its gate can take a 3.3 V input. The cell has no VDDH pin, although A swings from 0 to VDDH. The signoff configuration gives A that level (`levels = {A = [0, "vddh"]}`), the characteriser drives A with 0 to VDDH ramps and half-VDDH thresholds, and Liberty and the datasheet state the input level.
