# Circuits

Every Ivlift cell takes its inputs from the 1.2 V core and drives a 3.3 V output, except LSDN_X1, which shifts down. The up-shifters follow the circuits of "Design of Low Power Level Shifter for Multi Supply Voltage System Using MTCMOS", re-sized for SG13G2.

We use two device families. Any device whose nodes can reach 3.3 V is a thick-oxide `sg13_hv_nmos` or `sg13_hv_pmos` with L of 0.45 um or more. The input inverters and every other device that only sees VDD are `sg13_lv_nmos` and `sg13_lv_pmos`. The kit has no high-threshold thin-oxide device, so wherever the paper uses one we use the thick-oxide device, and the study report names each such substitution.

| cell | function | state |
|---|---|---|
| LSDCVS_X1 | Y = A | built |
| LSDIO_X1 | Y = A | not built yet |
| LSDIO_X2 | Y = A, twice the output drive | not built yet |
| LSSLP_X1 | Y = A while SLEEP_N = 1, high impedance while SLEEP_N = 0 | not built yet |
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

Not built yet. The circuit is the paper's Figure 3. Diode-connected HV PMOS loads sit between VDDH and the cross-coupled pair, and PMOS driven from the inputs weaken the pull-ups while the cell switches. The output inverter has a stacked HV PMOS pull-up.

LSDIO_X2 doubles the output stage. Its area row alone does not hold its timing and power, because study_dio simulates LSDIO_X1. LSDIO_X2 therefore gets its own bench, study_dio_x2, on its extracted netlist, held to the same maxima as the other shifters (2.0 ns delay, 1.5 uW power, 1.0 nW awake leakage). Those rows belong in the locked limits, and they stay open in signoff/pending until the limits hold them.

## LSSLP_X1

Not built yet. The circuit is the paper's Figure 4 with a PMOS sleep header between VDDH and the diode loads. The header needs a 3.3 V gate level to turn off, so SLEEP_N is a VDDH-domain input, and an HV inverter on VDDH makes the header's gate signal from it. In standby an HV NMOS discharges the virtual VDDH rail, so every inner node has a defined level and a header that fails to turn off draws a large current. An HV NMOS footer under the output pull-down opens in standby.

The output pull-up is fed through its own sleep-gated PMOS header, and no discharge device is placed on that node. With a shared, discharged rail the output PMOS gate falls near 0 V in standby, and a second driver holding Y at 3.3 V would then push current from Y through the output PMOS into the rail and its discharge NMOS. The standby bench therefore measures the current into Y with Y held at 0 and at VDDH, and both must stay within the standby limit.

Each header has a single gate contact. The header-contact fault removes the main header's contact, and it must fail both lvs and the standby row.

Wake-up is judged in both input states, because with A = 0 Y can come up falsely high for several ns. wake_ns is the larger of the A = 0 and A = 1 cases, with Y starting at the opposite level. It runs from SLEEP_N rising through half VDDH to Y's last crossing of half VDDH.

## Level-shifting gates

Not built yet. LSNAND2_X1, LSNOR2_X1, LSNAND3_X1, LSAOI21_X1 and LSOAI21_X1 replace the differential pull-down of the shifter by two complementary HV NMOS networks, one for the function and one for its complement. Each input has its own LV inverter. Until the study has chosen a topology, the gates use the DCVS pull-up of LSDCVS_X1.

## LSDN_X1

Not built yet. LSDN_X1 is an inverter built from thick-oxide devices on VDD, so its gate can take a 3.3 V input. The cell has no VDDH pin, although A swings from 0 to VDDH. The signoff configuration gives A that level (`levels = {A = [0, "vddh"]}`), the characteriser drives A with 0 to VDDH ramps and half-VDDH thresholds, and Liberty and the datasheet state the input level.
