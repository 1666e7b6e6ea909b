Design review
=============

The plan's design review looked at ordinary operation, at limits and mode changes, and at the budgets, and a trial placement afterwards added DR11. Each finding below keeps its failing case, the fix made in the plan, and the test or run that shows the fix holds. A finding whose test is not built yet is open, with the issue or build order step that will build it. The build order is the one in the Ivlift architecture, section Build order.

Issue 2 is "LSDCVS_X1 through layout and signoff" and issue 3 is "exact placement and routing in cellgen, with proof and brute force".

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - At ss, 125 C, 1.08 V and 3.0 V a minimum LSSLP_X1 draws 72 to 77 pW in standby, over the 50 pW row, because the input inverter, the sleep inverter and the VDDH well junctions are not behind the header. The header moves standby power by only 3 to 9%, so a header with its gate contact cut looks like a good one.
     - high
     - Standby is measured on VDDH alone and limited per corner (0.05 nW typical, 0.5 nW slow). An HV NMOS discharges the virtual VDDH rail in standby, so a header that stays on draws a large current. The standby bench wakes, sleeps and wakes again and also reports wake_ns, so a header stuck off fails its own row.
     - Open. Issue 7 ran the standby bench on LSSLP_X1's schematic with MP9's gate cut onto a floating net (568,480 nW at tt and 324,925 nW at ss, against 0.00282 and 0.401 nW), and compared y_off_na with a hand sum of the off-device currents. The two `[[fault]]` entries wait for LSSLP_X1's layout (lvs) and for study_slp (the standby row), build order steps 3 and 4.
   * - DR2
     - An HV PMOS diffusion placed by NW.b1 alone ends up with its NWell 1.63 um from the kit neighbour's NWell, below NW.b1 (1.8 um). Facing LV and HV PMOS diffusions need 2.73 um, not four columns.
     - medium
     - Every separation is derived diffusion to diffusion from NW.c, NW.c1, NW.b1 and the neighbour's 0.24 um NWell overhang. Whether DigiBnd may be drawn is read from the layout rules and stated in the report.
     - Issue 2. cellgen derives the separations from the rule table and refuses a solution that breaks one. LSDCVS_X1 passes signoff's abutment against the kit's neighbours. tests/cases/wells_lh_min.sol faces a thin and a thick PMOS at the least column distance that 2.73 um allows and passes signoff's drc and lvs (`make cases`), and the unit test draws it and refuses wells_lh_close.sol, the same cell one column closer. Issue 3: the solver takes its pair rules from the same checks, and `make widths` solves wells_lh_min, where the L to H distance binds, with both cellgen and cellbrute (21 sites each since diffusions keep off the edge columns).
   * - DR3
     - The wells alone cost 17 columns (61.7 um2), so LSDIO_X1 and a sized LSSLP_X1 cannot meet a 95.2 um2 row.
     - high
     - Binding area rows per topology (LSDCVS_X1 95.2, LSDIO_X1 120, LSSLP_X1 and LSDIO_X2 140 um2). 95.2 um2 for every shifter and 60 um2 for LSDCVS_X1 are stretch rows. LSAOI21_X1 stays bound to sg13g2_a21oi_1 plus LSDCVS_X1.
     - Issue 2: the signoff row lsdcvs_x1_area holds, measured on the layout's bounding box as the kit's LevelUp figure is. The other area rows are open with their cells, build order steps 3, 6 and 8.
   * - DR4
     - Integer-flow routing of LSDCVS_X1's five nets with a fixed placement was undecided after 110 s at 14.5 GB in z3.
     - high
     - Boolean routing model solved with a SAT tactic, a step limit on every check, and the placement-only relaxation tried first below the accepted width. The spacing fault rebuilds only LSDCVS_X1.
     - Issue 14 replaced z3 by CP-SAT (see RT2 below); the text that follows is issue 3's. The routing model is Boolean (a flow per sink over Metal1, Metal2, via and strip edges) on z3's SAT solver, every check has a step limit, and the placement model alone is asked first at every width. cellgen's report gives runs, steps, time and z3's peak memory for each width, and the unit test "a check that runs out of steps fails the run" shows a too-small limit failing. LSDCVS_X1 is routed at 23 sites by routing its nets one at a time under assumptions, with the whole routing confirmed in the full model. The default limit of 200,000,000 steps is stated in doc/cellgen.md as about 90 s, from LSDCVS_X1's search with cellgen confined to two cores of this machine by taskset (not on a machine that has only two cores).
   * - DR5
     - The flow buffers ports by default, which puts 1.2 V kit buffers on 3.3 V nets. Thin gates see 3.3 V and SLEEP_N at 1.2 V leaves the header half on.
     - high
     - DONT_BUFFER_PORTS, dont_touch on every Ivlift instance and VDDH-domain net, and a project check on the final netlist.
     - Open, build order step 7: that check, with a planted netlist that has a buffer on a VDDH-domain net.
   * - DR6
     - The thick-oxide NMOS is weakest cold at 0.7 V gate drive, so a shifter sized at ss 125 C can fail at 25 C or -40 C.
     - medium
     - The low-VDD rows hold at the slow corner at -40, 25 and 125 C, and sizing is done there.
     - Issue 7: `make sizing` runs LSDIO_X1 and LSSLP_X1 on their schematics at VDD 1.0, 0.9 and 0.7 V at tt 25 C and at ss -40, 25 and 125 C (benches/sizing.py against the rows dio_low_vdd, dio_low_vdd_slow, slp_low_vdd and slp_low_vdd_slow). Both cells switch at 10 of the 12 points and miss ss -40 C and ss 25 C at 0.7 V, which stand in signoff/pending as ivlift-sizing rows. Open for the extracted netlists, build order step 4.
   * - DR7
     - LSDN_X1's input would be driven to 1.2 V in characterisation and signoff, while the block drives it to 3.3 V.
     - medium
     - A is given a 0 to VDDH level in signoff and in the characteriser, and Liberty and the datasheet state it.
     - Open, build order step 8: signoff arcs for LSDN_X1, and one delay compared with a hand calculation.
   * - DR8
     - After SLEEP_N falls, Y holds its level on a capacitive load and never crosses a threshold, so the disable arc cannot be measured.
     - medium
     - The disable arc is measured with a resistive pull toward the opposite rail at a 10% change of Y.
     - Open, build order step 4: the disable arc and Y's off-state capacitance compared once with a second simulation.
   * - DR9
     - Swapping A1 and B in LSAOI21_X1's schematic alone leaves the layout correct, so only lvs fails and not logic.
     - medium
     - The fault's build regenerates and extracts LSAOI21_X1 from the patched schematic.
     - Open, build order step 6: the fault entry, failing logic.
   * - DR10
     - A 0.16 um wire on the Metal1 track next to a 0.44 um rail is 0.12 um from it, breaking M1.b and M1.e.
     - low
     - The Metal1 tracks beside each rail are blocked, and the block sets its own tracks (0.48 um in x, 0.42 um in y).
     - Issue 2. The template blocks tracks 1, 8, 10 and 17 by M1.e against the rail width, a unit test checks them and refuses a wire on track 1, and LSDCVS_X1 passes signoff's drc. Issue 3: the solver routes only on the free tracks. In tests/cases/brute_hvchain.cdl the blocked tracks set the width: `make widths` proves 11 sites in cellgen and cellbrute agrees, the unit test "a legal placement in brute_hvchain's least width has no routing" holds a 9-site placement and finds no routing up to 10 sites, and a copy of cellgen whose template leaves tracks 8 and 10 free routed the cell in 9 sites (one run on commit cced987, not repeated in CI). The routed block's drc is open, build order step 7.
   * - DR11
     - A double-height cell on the kit's CoreSite was placed on an odd row, its VSS rail on a VDD rail, and check_placement reported nothing.
     - high
     - Our LEF defines the site IvliftDouble (0.48 by 7.56 um) and the floorplan adds it as an additional site. The signoff configuration names the kit's neighbours for the abutment check.
     - Issue 2: signoff abutment against the kit's neighbours. The routed block's lvs is open, build order step 7.

Second review and review of the changed plan
---------------------------------------------

The plan's second review filed SR1 to SR3, and a reviewer of the changed plan filed RC1 to RC4. The locked limits took the rows each one names. Issue 7 drew up LSSLP_X1's schematic and its standby bench on these rules, and the runs below are on the schematic. The extracted cells and the study benches follow in build order steps 3 and 4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Finding
     - Failing case
     - Rule
     - Test or run
   * - SR1
     - LSSLP_X1's Y is not high impedance in standby. With SLEEP_N = 0 the virtual VDDH rail is discharged and the output PMOS gate falls near 0 V. When another driver holds Y at 3.3 V, current flows from Y through the output PMOS into the discharged rail and its discharge NMOS.
     - The output pull-up has its own sleep header (MP10), with no discharge device on its rail, and an HV NMOS footer (MNF) under the output pull-down opens in standby. y_off_na is bound by slp_y_off_typ (0.015 nA) and slp_y_off_slow (0.15 nA).
     - Issue 7: benches/standby_slp.sp on the schematic gives y_off_na of 0.000101 nA at tt and 0.0338 nA at ss (`make sizing`). Open for the extracted cell, build order steps 3 and 4.
   * - SR2
     - wake_ns can be met with A = 1 alone. With A = 0, Y can wake falsely high for several ns.
     - wake_ns is the larger over A = 0 and A = 1, from the standby operating point with Y at the opposite level, from SLEEP_N rising through half VDDH to Y's last crossing of half VDDH.
     - Issue 7: the standby bench runs both wake cases (0.887 and 0.720 ns at tt, 0.218 and 1.19 ns at ss), and the bench tests give the two cases unequal times in both orders (benches/tests/test_standby_figures.py). A sizing with weak loads woke in 5.01 ns with A = 0 at ss. Open for the extracted cell.
   * - SR3
     - LSDIO_X2 has only an area row. No delay, power or leakage row covers it, since study_dio simulates LSDIO_X1.
     - A bench study_dio_x2 on LSDIO_X2's extracted netlist, with the rows dio_x2_delay, dio_x2_power and dio_x2_leakage.
     - Open, LSDIO_X2 is build order step 8.
   * - RC1
     - Standby taken from a transient fails a good cell. The inner nodes reach the discharged rail only through PMOS and decay by leakage, so VDDH draws 149 pA averaged over the first microsecond at tt against 2.1 pW at the operating point, and wake_ns reads low after a short standby.
     - standby_nw and y_off_na are taken at the standby operating point, over both input states and Y held at 0 and at VDDH, and the wake runs start from that point.
     - Issue 7: benches/standby_slp.sp solves four operating points (.op, with every node shunted by 1e15 ohm) and starts both wake transients from the standby operating point. standby_nw is 0.00282 nW at tt and 0.401 nW at ss. With MP9's gate cut onto a floating net it is 568,480 nW at tt. Open for the extracted cell and the fault's standby half.
   * - RC2
     - LSDIO_X2 free of the low-VDD rows. A doubled output stage loads the conversion node, which is charged through the weak diode-load path (38.5 ns against 53.8 ns at ss -40 C and 0.9 V on the reviewer's deck).
     - The rows dio_x2_low_vdd and dio_x2_low_vdd_slow with LSDIO_X1's points.
     - Open, LSDIO_X2 is build order step 8.
   * - RC3
     - y_off_na as the largest signed value misses the path it was made for. With the output header's gate stuck on, the current into Y is -145 uA with Y at 0 and +0.036 pA with Y at 3.3 V.
     - y_off_na is the largest magnitude.
     - Issue 7: benches/standby_figures.py takes the magnitude, and its tests hold a case whose negative current is the larger magnitude, in both orders. At ss the bench's largest magnitude is a negative current (-33.8 pA with Y at 0 and A = 1). benches/y_off_hand_sum.py solves each off device on Y alone at its terminal voltages and sums them, within 0.3% of the bench in all four states at ss 125 C.
   * - RC4
     - The bench interface named six figures and three benches, so benches written to it would not print y_off_na or run study_dio_x2.
     - The plan names study_dio_x2 and y_off_na among the figures the benches print.
     - Issue 7: benches/standby_slp.sp and benches/standby_figures.py print y_off_na, and benches/sizing.py maps every locked row of study_dio and study_slp to its points. study_dio_x2 is build order step 8.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - B1
     - Two of our cells stacked on a shared VSS rail show their H wells 0.88 um apart, and signoff's abutment reports NW.b1 (and, for a well wide enough for nBuLay, NBL.c and NBL.d) between them as two nets. In a block both wells are on the strapped VDDH net. wells_lh_min shows it with a 2.5 um well and again with a 3.46 um well, while LSDCVS_X1's 3.46 um well of the same height passes.
     - medium
     - Issue 3 keeps every H well at least 3.0 um wide, the width below which the kit's deck generates no nBuLay (NW.NBL plus NBL.a), in the drawing stage and in the solver, and moved wells_lh_min's tie so that its well is 3.46 um wide. That did not clear the case. The cause, found in issue 3 by extracting the nets of both abutment arrays with a KLayout script that joins NWell, taps, diffusion, contacts, Metal1, Via1 and Metal2 as the kit deck's connectivity does: the deck joins a FET's source and drain through its diffusion, so LSDCVS_X1's H well reaches the shared VSS rail through MPO and MNO and two stacked copies form one net, while wells_lh_min's well reaches only Y and its copies stay two nets, since the array joins no VDDH pins. In a block the VDDH strap is meant to join the wells; the block is not built yet (build order step 7). A one-off run on commit 11ad1dd put two copies of wells_lh_min, flattened, on a shared VSS rail and ran the kit deck: alone they failed NW.b1, NBL.c and NBL.d once each, and with a Metal2 strap joining their VDDH pins they were clean.
     - Open. The unit test "an H well too narrow for nBuLay is refused" draws tests/cases/wells_h_narrow.sol. The abutment run of wells_lh_min in `make cases` still fails and stands in signoff/pending as ivlift-cases:abutment, with a reason starting 'tool:'. Since issue 13 the strapped pair is an own check in `make cases` (T4 below).
   * - B2
     - The drawing stage accepted two fingers of one row that overlap or lie one column apart (Act.b), a well tie beside a finger in its row, a thin NMOS near an H well (NW.d), and a diffusion in the first or last column. The solver takes its pair rules from the drawing stage, so it placed such cells. A solver-built LSDCVS_X1 with a diffusion in its last column failed signoff's abutment on Act.b against its own mirror image.
     - high
     - The drawing stage refuses all four, keeping every diffusion Act.b / 2 from the left and right cell edges.
     - Issue 3. The solver's pair probes and cellbrute's pruning go through these checks. Unit tests refuse overlapping fingers, fingers one column apart, a tie beside a finger and a diffusion in the first column. The thin NMOS near an H well has no unit test of its own.
   * - B3
     - The placement checks accept a gate contact on track 4 with other nets' gate contacts on both sides, which no Metal1 wire can reach (found by cellbrute on a thin cross-coupled cell: MNI N0 0 drain, MN2 N0 2 source, MP1 P0 1 drain, MPO P0 3 source at 6 sites). It breaks no drawn rule, and routing refuses it, but both tools spend time on such placements.
     - low
     - None yet. A clause in the placement model that forbids such a contact was tried in issue 3. Every width stayed as it was, but the changed clause set moved z3's search (B5): with the clause in both models LSDCVS_X1's routing took 777,648,713 steps against 144,618,658 and brute_hvchain's search 527,347,265 against 131,972,685, and with it in the placement model alone brute_hvchain's search took 427,613,212 steps and tried 205 placements at 11 sites instead of 6. The clause was dropped.
     - Open. The unit test "a gate contact between two other nets' contacts is refused before routing" holds tests/cases/boxed_gate.sol, fails without the clause and stays in, marked [!mayfail] and listed in signoff/pending as ivlift-cellgen:boxed_gates.
   * - B4
     - With two gates on one contact the path between them has no edge, so the rule "no wire off the paths" forbade the Metal1 stub that M1.d asks for, and the solver called brute_share one site wider than cellbrute.
     - medium
     - A Metal1 edge at a gate contact of its own net may lie off the paths.
     - Issue 3. The unit test "two gates on one contact keep their Metal1 stub" and `make widths` on brute_share (3 sites in both tools).
   * - B5
     - The SAT solver's time on a routing check depends strongly on the seed. With one check over every net, brute_hvstack at 21 sites was undecided after 400,000,000 steps with seed 1 and took about 8,000,000 with seeds 2 to 4, and LSDCVS_X1 at 23 sites was undecided after 200,000,000 steps with seeds 2, 3 and 5. Two other routing encodings were tried and dropped: connectivity cuts added after each answer, which had not converged after 5,000 rounds on LSDCVS_X1, and a parent tree with bit-vector depths, which left even brute_hwell undecided.
     - high
     - Nets are routed one at a time under assumptions, with a joint reroute of the nets before a net that cannot be added, and the routing is confirmed in the full model. Placements whose short check is undecided are set aside until nothing else is left. With net-by-net routing, seed 4 at 200,000,000 steps was still working on LSDCVS_X1 after five minutes and seed 7 routed it in 59 s, so the seed is fixed at 7. It is stated in every report.
     - Issue 3. LSDCVS_X1 is built by the solver in `make cells` and signed off. The choice of seed is a trial on these cells and may not serve the next ones. Issue 14 replaced z3 by CP-SAT with one check of the full model per width, and the net-by-net routing, the cores and the set-aside placements went, because every case of `make widths` was decided by those checks.
   * - B6
     - Metal2 runs of one net ending on neighbouring tracks of one column leave a 0.11 um notch, below M2.b. The drawing stage checked end-to-end Metal2 only between different nets, so the first solver-built LSDCVS_X1 failed signoff's drc.
     - medium
     - The drawing stage refuses the notch, and the solver's read-back joins such runs.
     - Issue 3. The unit test "Metal2 of one net leaving a notch" and signoff's drc of LSDCVS_X1.
   * - B7
     - The plan's spacing fault drops the L to H well gap and expects drc to fail. With the gap gone the solver places LSDCVS_X1 in 21 sites with the L band of MPI lying over the H well, so the two wells form one NWell, no spacing rule applies, and drc passes. The damage is a short from VDD to VDDH through the well.
     - medium
     - Two `[[fault]]` entries. metal2_space_dropped drops the rule that Metal2 ends of two nets in one column keep a free track between them, from the model and from the drawing stage. LSDCVS_X1 keeps its 23 sites, its routing puts the ends of Y and A on neighbouring tracks of column 19, and drc fails on M2.b, as the plan's table asks. spacing_dropped keeps the dropped L to H gap and must fail lvs ("the ports VDD and VDDH are shorted"). Two well faults that would fail drc were tried and dropped, because the solver did not finish LSDCVS_X1 in a fault build's time: the wells kept from touching but with no gap (unrouted at 21 sites after 15 minutes with the default limits, and after 20 minutes with the net-by-net checks limited to 20,000,000 steps), and the thick NMOS to H well distance (NW.d1) dropped (21-site placements offered, still unrouted after 45 minutes).
     - Issue 3. signoff's faults check runs both entries. Issue 14: on CP-SAT with the paths encoding the spacing_dropped build drew LSDCVS_X1 in 21 sites with the L band and the H well apart but closer than NW.b, so lvs passed and drc failed, and the entry named drc. Issue 15: with the integer flow and the router the build lays the L band over the H well again and lvs fails (VDD and VDDH shorted), so the entry names lvs again; metal2_space_dropped is no longer caught (RF1).
   * - B8
     - A via pad on a diffusion strip is wider than the strip. Two pads of one net on neighbouring tracks of one strip leave a 0.13 um notch between them, below M1.b; neither the model nor the drawing stage forbade it. Found when the metal2_space_dropped fault's layout failed drc on M1.b as well as M2.b, at two vias of N2 on tracks 11 and 12 of column 16.
     - medium
     - The drawing stage joins such pads with Metal1 of the pad's width.
     - Issue 3. The unit test "two via pads of one net on neighbouring tracks of a strip are joined" draws tests/cases/via_pair.sol, and `make cases` passes it through signoff's drc and lvs. Drawn by cellgen without the join (commit cced987), the same solution failed drc on M1.b at the notch.
   * - B9
     - cellbrute's two routers never put a via on a gate contact that had no Metal1 stub yet, so they could not take Y straight up from its contact in brute_route. They refused both 7-site placements, one of which cellgen routes, and cellbrute reported 8 sites as an upper bound.
     - medium
     - A via may land on a gate contact whose stub can still go to a free or own grid point beside it, and the negotiated router adds that point's price to the via.
     - Issue 3. `make widths` gives 7 sites for brute_route in both tools, and its width is exact in cellbrute's report.
   * - B10
     - The placement model took 104 s to refute LSDIO_X1 at 27 sites and 288 s at 28, and LSSLP_X1 took 442 s at 28. Every placement has three turned copies (about the vertical axis and the middle rail), and z3 refuted each width in one piece.
     - medium
     - Tried in issue 7 and dropped. The model kept one turned copy (the VDDH tie in the lower PMOS row and the left half), ordered the fingers folded from one device, decided each width once for each leftmost H column, and shrank the unsat core literal by literal when a set of nets had no routing even with the others left out. LSDIO_X1 was refuted at 28 sites in 17 s, and its 29-site placements were cut by cores of 3 or 4 placement literals instead of 11 to 14. `make widths` still gave 8 of 8 equal, and all four turned copies of LSDCVS_X1's written solution drew. But the search moved (B5): LSDCVS_X1 kept 23 sites with another routing, with which the metal2_space_dropped fault no longer broke M2.b, and the spacing_dropped fault's build was still solving after 13 minutes. Since neither new cell was finished either, the changes were dropped and the faults left as they were.
     - Open. The changed model.cpp was not kept in the repository.
   * - B11
     - cellgen does not finish LSDIO_X1 (13 fingers) or LSSLP_X1 (20 fingers). The placement model proves LSDIO_X1 needs at least 29 sites (28 refuted in 288 s), and the solver printed no answer for 29 sites within 20 minutes. With the changes of B10 the routing checks cut about one 29-site placement a minute, and at 31 and 33 sites the first placement's routing was undecided within 200,000,000 steps. The wide diode loads (2.44 um) and pull-downs fill their columns with diffusion strips from gate track to rail, so no Metal1 track crosses them, and nets with terminals on both sides have no path. cellbrute's maze router, given about 3,000 placements of the placement model at 29 to 33 sites and about 2,000 of one fixed chain order with the loads folded, routed none of them. With the three thick NMOS left out of one of those placements and of the schematic, the rest routed at 34 sites: the NMOS drains and their VSS diffusions, which run to the rails, wall both halves at the same columns and cut the input inverter off from the H columns.
     - high
     - For LSDIO_X1, MN1, MN2, MP5 and MP6 are folded in two, so that no strip fills its column, and a search offered placements of the placement model with the changes of B10 and routed each with the new `cellbrute --route`. The first 34-site placement offered routed, and it is the cell's layout (cells/LSDIO_X1.place, 123.38 um2, over the 120 um2 row). It is not proven least, because 29 to 33 sites are undecided. LSSLP_X1 has no layout yet.
     - Open. On CP-SAT (issue 14) the placement model refutes 29 sites, is UNKNOWN at 30 to 32 sites, and the full model is UNKNOWN at 33 sites and on the held 34-site placement, each at 500 deterministic seconds. LSDIO_X1 passes signoff's drc, lvs, abutment, lef and original in `make check`, and logic at the typical corner. Logic at the slow corner fails (Y at 2.348 V 1.8 ns after A falls), a listed miss. The unit tests of `cellbrute --route` (cellbrute/tests/test_route.py) route via_pair's placement and find no routing for brute_hvchain's 9-site placement.
   * - B12
     - The fold stage takes a thick finger up to the full 2.45 um of its row, but the drawing stage refused a 2.45 um finger, because its top contact landed on the blocked track beside the middle rail, so a schematic with one ended in "no solution up to 48 sites" without naming the finger.
     - low
     - The solver's strips and the drawing stage's contacts leave out blocked tracks, so such a finger's contacts stop one track short of the rail. The schematics of LSDIO_X1 and LSSLP_X1 keep their 2.44 um fingers, with which they were sized.
     - Issue 7. The unit test "a thick finger as wide as its row keeps its contacts off the blocked track", and `make cases` draws tests/cases/wide_finger.sol (a 2.45 um thick NMOS) and passes signoff's drc and lvs.

Third review
------------

A review of commit 79bcda9 ran cellgen and cellbrute on cells written apart from the project, ran the extracted shifters beside the kit's sg13g2_LevelUp, and read the pending list. Issue 13 made the repairs below. The tests of T1 to T3 were run on commit 79bcda9's code with the new test files copied in, where each failed but the positive case "equal pin lists in any order are accepted", and all pass after the repair. The stand-in of T4 did not exist on that commit.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - `cellgen --fix FILE` wrote `proof proven` although the smaller widths were refuted with that placement held, and cellbrute/compare_widths.py accepted such a report as the cellgen side of a comparison.
     - medium
     - A run with `--fix` writes `proof none` and a line `held FILE`, and its solution file says that no proof was made. compare_widths.py refuses any report with a `held` line, whatever its proof line says.
     - cellbrute/tests/test_refusals.py runs cellgen with `--fix` on brute_inv and compares its report with cellbrute's, which must be refused. test_compare_widths.py refuses tests/cases/widths_cellgen_held.txt (`proof proven` with a `held` line) and widths_cellgen_held_none.txt.
   * - T2
     - A CDL whose `.SUBCKT` line left out a pin that its `*.PININFO` named was drawn with the pin as an inner net and no pin in the LEF, with exit status 0, by cellgen and by cellbrute. An empty file gave `empty.cdl:0: no .SUBCKT found`.
     - medium
     - The reader keeps `*.PININFO` and stops when a pin is in one list and not the other, naming the file, the line and the pin. An empty file is named as empty.
     - Unit tests in cellgen/tests/test_cdl.cpp on tests/cases/pins_subckt_short.cdl, pins_pininfo_short.cdl and empty.cdl, with a garbled and a doubled `*.PININFO` entry. test_refusals.py runs both tools on the three files.
   * - T3
     - A thick PMOS with l=2.00u ended in `no solution up to 48 sites` in cellgen and in a search to 65 sites in cellbrute, with no cause named. A gate tied to VSS stopped cellgen's solver but was placed and routed by cellbrute at 19 sites, and cellgen drew that solution with exit 0.
     - medium
     - The fold stage, which both tools share, refuses a gate longer than one gate column (0.58 um) and a gate on VSS, VDD or VDDH, naming the device and its length or gate net, until the template draws them.
     - test_refusals.py runs both tools on tests/cases/long_gate.cdl and gate_on_vss.cdl and requires the same reason from each, and cellgen on gate_on_vss.sol, the solution cellbrute wrote on commit 79bcda9.
   * - T4
     - The 'tool:' row ivlift-cases:abutment said that no own check stands in for signoff's abutment of wells_lh_min.
     - medium
     - drc/abut_pair.py stacks two WELLS_LH_MIN on their shared VSS rail, flattens them, adds a Metal2 strap between their VDDH pins and runs the kit's deck (`run_drc.py --mp=1 --no_density`). It fails on any violation, on a deck that exits without a verdict and on a missing or unreadable report. Without the strap it must report NW.b1, NBL.c and NBL.d.
     - `make cases` runs both pairs: the strapped pair is clean and the unstrapped one reports NW.b1, NBL.c and NBL.d once each (about 18 s each). drc/tests/test_abut_pair.py tests the report reader and the failures on small report files in tests/cases/abut/. The stand-in does not cover the junctions of WELLS_LH_MIN with WIDE_FINGER that signoff also reports.
   * - T5
     - Pending rows quoted LSDIO_X1's 123.38 um2 cell area where signoff judges 132.72 um2 at the bounding box, gave no cause for ivlift-views:parasitics_rc, and did not say that dio_delay is expected to miss on the extracted LSDIO_X1.
     - low
     - The area rows quote signoff's bounding-box figures (also 90.48 um2 for LSDCVS_X1's stretch row). The rc row gives the cause, the upper VSS rail reaching the pin through about 9 kOhm of substrate (1.51 ns C-only, 4.09 ns rc, 1.52 ns with the rail tied, LSDCVS_X1 falling at ss 125 C), and the template's VSS strap as its fix. The logic row gives the extracted falling delay of 2.21 ns against 1.70 ns on the schematic.
     - signoff/pending, read against signoff's report of `make check` on commit 79bcda9.

Change of template and solver
-----------------------------

Measurements on commit 79bcda9 changed the plan: CP-SAT replaces z3, each width is decided by the placement model and then by the full model, and the template gains a VSS strap, contact strips, long gates and gates on a supply. Issue 14 moved cellgen to CP-SAT with the routing encoding unchanged. Issue 15 added the integer flow, cellgen's own router and the full hint (RF1 to RF4 below) and made them the default. The findings RT1 and RT3 belong to the issue on the template and stay open here.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RT2
     - CP-SAT (ortools 9.15.6755, one worker, seed 7, a deterministic limit) answers OPTIMAL, never FEASIBLE, on a satisfiable model with no objective, so a wrapper that accepts only FEASIBLE fails every cell at its first feasible width.
     - medium
     - OPTIMAL or FEASIBLE accepts a width once cellgen has checked every returned value against its own model. INFEASIBLE excludes the width, and UNKNOWN, MODEL_INVALID, a wrapper that exits non-zero or an unreadable answer fail the run with no layout written.
     - Issue 14. cellgen/tests/test_cpsat.cpp: a satisfiable model answered OPTIMAL with values that hold, an infeasible one answered INFEASIBLE, a pigeonhole model answered UNKNOWN at 0.0001 deterministic s, values that break a clause, an at-most-one and an exactly-one constraint, answer files with a missing value, no `end` line, an unknown status or a garbled time, a wrapper that exits 3, a model file cut in half before the real wrapper reads it, and a wrapper that answers OPTIMAL with every variable 0, which solve() refuses. cellgen/tests/test_solve.py tests the wrapper on its own (20 cases). The unit test "a check that reaches its limit fails the run" gives LSDCVS_X1 a limit of 0.01 deterministic s.
   * - RT4
     - The fault builds regenerate cells inside `signoff run`, so every landing proves a cell again for each fault, and an undecided proof in a fault copy fails CI.
     - low
     - The budget counts the fault builds. Each cellgen fault builds its own cellgen in the copy and regenerates LSDCVS_X1 alone, through tests/faults/build_cellgen.sh, which prints the build's time. `make check` prints those times after signoff's own.
     - Issue 14. CI's stage times name both fault builds (metal2_space_dropped and spacing_dropped). The swap fault of LSAOI21_X1 waits for that cell, build order step 5.
   * - RF1
     - One net per grid point does not keep Metal2 line ends apart: two nets' ends on neighbouring tracks of one column are 0.13 um apart against M2.b (0.21 um).
     - high
     - Both encodings keep the rule that Metal2 ends of two nets in one column have a free track between them, in the model and in the drawing stage.
     - Issues 3 and 14: the fault metal2_space_dropped dropped the rule and failed drc on M2.b. Issue 15: the unit test "Metal2 line ends of two nets on neighbouring tracks are refused by the model" hints brute_inv with A's Metal2 just above the end of Y's run, which breaks a clause, while the same piece one track higher breaks only the flow. With the integer flow and the router the fault's LSDCVS_X1 keeps its Metal2 ends apart even without the rule, so the fault is a listed miss (open).
   * - RF2
     - Edge use implied by flow but not the reverse leaves used edges with no flow and pieces that touch no terminal, some under M1.d and M2.d.
     - medium
     - In the integer flow each wire is used only where its flow runs, but for a gate stub and the VDDH pin column, and the solution keeps only metal joined to a terminal (prune, as for the Boolean paths).
     - Issue 15: "a used wire with no flow is refused by the model" hints brute_inv with a loose Metal1 wire of Y, and "a written inverter routing is a valid hint and a loop in it is not" refuses via_pair.sol's second via of Y, which closes a loop through the strip. The hint of via_pair.sol without its Metal2 breaks the model and CP-SAT still returns a checked answer ("a hint that breaks a rule still gets a checked answer"). The unit test "a detached loop is dropped when a solution is read" reads brute_inv's routing back through the full model (`read_back`) with a closed square of Y's Metal1, Metal2 and vias added over the empty upper rows. The square is dropped and the rest of the routing is read as written, while the same square joined to Y's Metal2 is kept. The read looks at no flow value, so the planted loop carries no flow.
   * - RF3
     - CP-SAT takes minutes to route a held placement that a maze router routes at once.
     - high
     - cellgen routes each offered placement with its own negotiated router and hands CP-SAT the full hint.
     - Issue 15. The router tries placements of the placement model until one routes: the first for brute_inv, brute_share, brute_hwell, brute_hvstack and wells_lh_min, the second for LSDCVS_X1 and LSDIO_X1 at 33 sites, the fourth for brute_route, the tenth for brute_hvchain and the 48th for brute_dcvs. LSDCVS_X1's full check then takes 4.4 deterministic seconds against 33.8 on the paths and brute_dcvs 4.7 against 164 (doc/cellgen.md, doc/width_benchmark.md).
   * - RF4
     - A hint of the wires alone does not help.
     - medium
     - The hint sets every variable: placement, wires, point owners, pin and access choices and each wire's flow.
     - Issue 15: "a hinted held placement is answered within a few deterministic seconds" holds LSDIO_X1's 34-site placement with cellbrute's routing as the hint (tests/cases/lsdio_x1_routed.sol) and gets OPTIMAL in 3.2 deterministic seconds, where the full model alone was UNKNOWN at 500.

Template of strips, strap, long gates and gates on a supply
-----------------------------------------------------------

Issue 16 drew the template's four additions and put them in the model and in cellbrute. The findings behind each change, and what this issue found while building, are below. Every run named here was made on this 8-core machine in December 2026 on the issue's branch.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B11
     - Contact strips from the gate track to the rail left no Metal1 track across a wide finger, so most placements of LSDIO_X1 did not route, and brute_hvchain's 9-site placement had no routing at all.
     - high
     - Each diffusion's strip is a run of its contact tracks chosen by the solver. A supply strip holds each finger's rail-side track, a lone contact is lengthened one track away from the gate where its diffusion has room for one contact only, and otherwise a wire of its net must touch it (M1.d).
     - tests/cases/cross_finger.sol: Y's Metal1 crosses a 2.45 um thick NMOS on a track its strips leave free, drawn and signed off (drc, lvs) in `make cases`. Unit tests "contact strips are chosen within the template's limits" (a supply strip without its rail-side track, a strip past its diffusion, a second strip, a lone contact with no wire, a wrong net, garbled statements) and "brute_hvchain's 9-site placement routes across its shortened strips". brute_hvchain is now 9 sites in both tools, against 11.
   * - RT1
     - Two-contact strips leave no room for an HV NMOS under an HV PMOS in an H column, and make 0.72 um the narrowest finger that can be contacted.
     - medium
     - A strip may be a single contact that meets M1.d through a wire or its lengthened Metal1. Thick NMOS stay out of H columns, and their distance to an H well comes from the drawing stage's NW.c1 and NW.d1 checks. The layout rules (section 8.1 DigiBnd Layer) let digital designs carry DigiBnd, where NW.c1 and NW.d1 are 0.31 um, but the kit's cells carry none and a block that places ours cannot be assumed to, so the cells do not draw it (stated in every cell's report).
     - tests/cases/hv_beside.sol: a thick NMOS four columns from the H well's PMOS, drawn and signed off in `make cases`; the unit test "a thick NMOS stands beside an H well at the derived distance and no closer" refuses it one column closer (NW.d1). LSDCVS_X1's narrow fingers (0.3 um) are drawn with lone contacts.
   * - RT3
     - A sequential maze router makes cellbrute's width an upper bound.
     - medium
     - cellbrute's router tries shortest paths first and then a complete search over pin and strap columns, strips and paths, with cuts that lose no routing. A search that reaches its node limit gives status `limit` and fails the comparison.
     - cellbrute/tests/test_router.py: the RT3 grid is routed by the complete search (81 nodes), the grid with (2,0) closed is shown unroutable, and a limit one node short gives no width. The review's claim that one closed Metal2 point defeats every net order of a sequential router while the grid stays routable does not hold for cellbrute's router: the points that defeat all 24 orders, (2,0), (2,1), (3,1), (3,2) and column 4, also make the grid unroutable. That test stays in as a listed miss (open).
   * - T3
     - A long gate and a gate on a supply could not be drawn, and both tools refused them.
     - medium
     - A finger takes as many gate columns as its length needs, with its contact on the second, and a gate poly keeps Gat.b from every other gate's in its half. A gate on VSS, VDD or VDDH is routed to its rail, the strap, a Via1 onto the middle rail or the VDDH net. The refusals are lifted.
     - tests/cases/long_load.sol: a thick PMOS load of l = 2 um with its gate on VSS through the strap, drawn and signed off in `make cases`, and solved and proven at 20 sites by the unit test "a long load with its gate on VSS is solved, proven and drawn". brute_longload and brute_gatevddh in `make widths`. test_refusals.py: cellbrute's old gate_on_vss.sol draws, and fails M1.d with its wire cut.
   * - T5
     - The upper VSS rail reached the VSS pin through about 9 kOhm of substrate, so LSDCVS_X1 stayed on the C-only extraction.
     - medium
     - A VSS strap of Metal2 in one column joins both rails, with a Via1 on each and the strap in the VSS pin of the LEF. The drawing stage reports VSS open without it.
     - LSDCVS_X1 has `parasitics = "rc"` in signoff/ivlift.toml and passes logic at both corners. The unit test "the VSS strap joins the two rails and is part of the VSS pin".
   * - S1
     - The first strap put its Via1 in the inner half of each rail, 0.115 um from the edge, with Metal2 from edge to edge. The kit's deck reported M2.c1 (Metal2 endcap over Via1) in the cell, and V1.b between the vias of two flipped copies in the abutment array.
     - medium
     - The via keeps V1.b / 2 from the edge (centre 0.205 um) on a Metal1 pad grown out of the rail to 0.31 um, and the Metal2 reaches the edge 0.11 um past it. M2.c1 is not in the kit's rule table, so the drawing stage cannot check it; signoff's drc does.
     - signoff's drc, lvs and abutment on LSDCVS_X1 and on the six geometry cases.
   * - S2
     - CP-SAT answered the full model of LSDCVS_X1 with a placement that the drawing stage refused (VDD tie against ThickGateOx, TGO.b, a rule that is not pairwise), and the free model was UNKNOWN after the cut, so no width was accepted.
     - medium
     - A placement offered to the router is first judged whole by the drawing stage, and the full model is first solved with the valid hint's placement held. Its answer accepts the width, because it is a checked solution of the model.
     - `make cells`: LSDCVS_X1 is proven at 23 sites, its full check OPTIMAL in 0.78 deterministic seconds with the second offered placement.
   * - S3
     - The drawing stage kept a well tie off a finger by the columns of a one-gate finger, whatever its gate length, so a tie in a long gate's columns passed that check (reported by cellbrute's author; pSD.d1 then refused it).
     - low
     - The check uses the finger's own columns.
     - The unit test "a long gate takes the gate columns its length needs" puts LONG_LOAD's tie in MP's last gate column, which is refused.

Shifters from the solver
------------------------

Issue 17 had LSDIO_X1 and LSSLP_X1 placed and routed by cellgen on the new template. The rows below give the findings this covers now and what was found while building. Every run was made on this 8-core machine in December 2026 on the issue's branch.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B11
     - cellgen did not finish LSDIO_X1 or LSSLP_X1, and LSDIO_X1 was drawn at 34 sites from a searched placement routed by cellbrute.
     - high
     - Chosen strips (issue 16), strips chosen by cellgen's router, pSD and ThickGateOx joined across gaps (P1), loops dropped from the router's routing (P2), and placement symmetry (P3).
     - `make cells`: LSDIO_X1 proven least at 29 sites with its issue 7 sizing, and at 31 sites (112.49 um2, against 123.38 before) with the sizing chosen on its extraction. LSSLP_X1 drawn at 38 sites with `--min-sites 38`, not proven: 32 sites refuted in 372 deterministic seconds, 33 UNKNOWN at 1,200 (open, listed in signoff/pending).
   * - P1
     - At 29 sites the router routed none of 200 placements of LSDIO_X1 that the placement model offered. Of 19 read one by one, the drawing stage refused 17 on pSD.d1 and 2 on TGO.b, because it merged every pSD (and ThickGateOx) piece closer than pSD.b (TGO.e) to another into their bounding box, and the box of the P0 and P1 rows covered a VDDH tie and thin diffusion between them.
     - high
     - Pieces closer than the space are joined across the gap where their sides face along at least the layer's minimum width (pSD.a, TGO.f), and by their bounding box only where they do not.
     - Unit test "pSD of two rows is joined across its gap, not over a tie between them" on tests/cases/lsdio_x1_psd_bridge.place, the first refused placement. signoff's drc on LSDCVS_X1, LSDIO_X1, LSSLP_X1 and the geometry cases.
   * - P2
     - Shortest paths from a tree closed a loop through a lengthened strip (a via, one Metal2 pitch and a via beside it), so the hint broke "a wire carries flow", and LSDIO_X1's full check ran unhinted.
     - medium
     - The router drops wires that close a loop, strips first, then wires that end nowhere, keeping the stubs that lone contacts and gate pads need.
     - LSDIO_X1's run at 29 sites: the hint is valid after the change and the full check is OPTIMAL in 4.05 deterministic seconds, against 9.5 unhinted.
   * - P3
     - The placement model of LSSLP_X1 was UNKNOWN at 31 sites after 120 deterministic seconds.
     - medium
     - One finger of an unfolded device is kept in the lower half with its centre in the left half (the template is symmetric about the middle rail and, with odd gate columns, left to right), and the fingers of a folded device are kept in order.
     - LSSLP_X1's placement model refutes 31 sites in 100 deterministic seconds and 32 in 372. `make widths` still agrees with cellbrute on every case.
   * - P4
     - A lone contact's wire could be met in the model by a Metal1 edge whose flow ran both ways, which the reading of a solution then dropped as a dead end, leaving a lone pad that the drawing stage refused (LSDCVS_X1 after a full check).
     - medium
     - A Metal1 stub at a strip may carry no flow, as one at a gate contact may, and the reading keeps the stub of a lone contact.
     - `make cells`: LSDCVS_X1 proven at 23 sites with a valid hint; `make widths`.
   * - RF1
     - The fault metal2_space_dropped, which drops the Metal2 end-to-end rule from the model, the router and the drawing stage, went uncaught since issue 15: LSDCVS_X1, the only cell its build regenerated, kept its Metal2 ends apart without the rule.
     - medium
     - Both cellgen faults regenerate LSDIO_X1 as well as LSDCVS_X1 (tests/faults/build_cellgen.sh). Without the rule LSDIO_X1's routing puts two nets' Metal2 ends on neighbouring tracks, which drc reports as M2.b at (6.48, 2.73) and (5.52, 6.09). The spacing fault's 21-site LSDCVS_X1 no longer lays the L band over the H well, so lvs no longer sees a short; drc reports NW.b, and that fault now names drc.
     - `make check`: both faults caught, and sleep_contact_lvs too. Each cellgen fault build regenerates two cells, which RT4's budget counts (CI's stage times in the closing note).
   * - RT4
     - The fault builds re-prove cells inside the budget.
     - low
     - LSSLP_X1 is regenerated by no fault, because its solve alone takes about six and a half minutes. The sleep header fault cuts the built GDS instead.
     - CI's stage times name each fault build.
   * - DR3
     - The area rows against the template.
     - high
     - The binding rows are per topology; our layouts are the solver's.
     - signoff on the issue's final commit measures the bounding boxes: LSDCVS_X1 90.48 um2 (95.2, pass), LSDIO_X1 121.2 um2 at 31 sites (120, miss by 1%, because the sizing that holds dio_delay on the extraction folds MN1 and MN2, while the unfolded 29-site cell met the row and missed dio_delay) and LSSLP_X1 148.08 um2 at 38 sites (140, miss). Both misses are listed in signoff/pending with their figures.
   * - DR6
     - The cold slow corner at low VDD.
     - medium
     - Sizing is done at every low-VDD point of the locked rows, now on the extracted netlists.
     - `make sizing` on the rc extractions: LSDIO_X1 (31 sites) and LSSLP_X1 (38 sites) switch at the other ten low-VDD points, the slowest at ss 125 C, 0.7 V (38.1 ns and 39.7 ns against 50), and neither switches at ss -40 C or ss 25 C with VDD 0.7 V in any of the 19 and 11 candidates drawn and extracted. Those four points are listed misses (open).
   * - SR1
     - LSSLP_X1's output pulled low through its own pull-up in standby.
     - high
     - The output pull-up has its own header, and y_off_na bounds the current at Y in standby.
     - `make sizing` runs benches/standby_slp.sp on LSSLP_X1's rc extraction: y_off_na is 0.0000946 nA at tt (0.015) and 0.0374 nA at ss (0.15), and benches/y_off_hand_sum.py matches its bench within 0.01% on the schematic. The spec rows themselves wait for study_slp (build order step 4).
   * - RC3
     - y_off_na as a signed largest value misses the path it was made for.
     - medium
     - y_off_na is the largest magnitude over the input states and Y held at 0 and at VDDH.
     - benches/tests/test_standby_figures.py (negative value the larger, in both orders) runs in `make benchtest`. In the hand sum of `make sizing` on the schematic at ss the largest magnitude is the negative one, with A = 1 and Y held at 0 (-33.8 pA).
   * - P5
     - The re-sized LSSLP_X1 failed the kit's deck on TGO.f (0.86 um) at (13.92, 3.78): two ThickGateOx pieces of the P0 and P1 rows overlapped over 0.36 by 0.12 um, a neck that the bridging of P1 left alone because the pieces already touched.
     - medium
     - Pieces that meet over less than the layer's minimum width in both directions are filled to their bounding box, for pSD as for ThickGateOx.
     - signoff's drc and abutment on the three shifters after the change, and `make sizing` on their new extractions (doc/circuits.md, Sizing results).

The study on extracted netlists
-------------------------------

The study benches study_dcvs, study_dio and study_slp run inside signoff on the rc extractions (benches/study.sh). The figures below are from `signoff run signoff/ivlift.toml --only spec` on commit 8fcaef7, and CI runs the same check on every commit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A header with its only gate contact cut looks like a good one in standby.
     - high
     - The discharge device makes a header that stays on draw a large current, and the fault is caught by lvs and by the standby row.
     - The fault sleep_contact_standby cuts MP9's gate contact from the built GDS and names the row slp_standby_slow. The shifter decks shunt every node by 1e15 ohm, so the cut cell still switches awake (the floating gate is pulled low and the header conducts), and study_slp gives standby_nw of 322,722 nW at ss against 0.5 nW. signoff's faults check caught both sleep faults in CI on commit f3fa0f1, this one by that figure.
   * - DR6
     - The cold slow corner at low VDD.
     - medium
     - The low-VDD rows hold at the slow process at -40, 25 and 125 C.
     - study_dio and study_slp run every point. Both switch at the other seven points of dio_low_vdd_slow and slp_low_vdd_slow (at most 33.2 ns and 39.9 ns, at 125 C and 0.7 V) and at the three points of dio_low_vdd and slp_low_vdd (at most 12.1 ns and 15.2 ns). Neither switches at -40 C or 25 C with VDD 0.7 V, so both slow rows are listed misses (open).
   * - SR1
     - LSSLP_X1's output pulled low through its own pull-up in standby.
     - high
     - The output pull-up has its own header, and y_off_na bounds the current at Y in standby.
     - study_slp on the extraction: y_off_na is 0.0000965 nA at tt (0.015) and 0.0374 nA at ss (0.15). Both rows hold in signoff. benches/y_off_hand_sum.py compares the bench with a hand sum in `make crosscheck`.
   * - SR2
     - wake_ns met with A = 1 alone.
     - medium
     - wake_ns is the larger over A = 0 and A = 1.
     - study_slp prints the larger of both wake runs: 1.41 ns at tt and 1.01 ns at ss (slp_wake, 5 ns). benches/tests/test_standby_figures.py gives the two cases unequal times in both orders.
   * - RC1
     - Standby taken from a transient fails a good cell.
     - medium
     - standby_nw and y_off_na are taken at the standby operating point, and the wake runs start from it.
     - study_slp runs benches/standby_slp.sp, which solves the four standby operating points with every node shunted by 1e15 ohm. standby_nw is 0.00135 nW at tt (0.05) and 0.429 nW at ss (0.5), and both rows hold in signoff. The shunt is 1e17 ohm, because with 1e15 ohm it made a third of standby_nw at tt (benches/leakage_hand_sum.py).
   * - RC3
     - y_off_na as a signed largest value misses the path it was made for.
     - medium
     - y_off_na is the largest magnitude.
     - The largest magnitude at ss is the current out of Y with Y held at 0 and A = 1. benches/tests/test_standby_figures.py holds a case whose negative current is the larger magnitude, in both orders, in `make benchtest`.
   * - DOC1
     - Notes promised a standby saving and low-VDD leakage the cells lack, and left supply order open.
     - medium
     - Notes name standby as VDDH power, low-VDD leakage an operating point, and VDD up no later than VDDH.
     - benches/tests/test_study_report.py, class Notes.

SR3 and RC2 stay open with LSDIO_X2, build order step 8.
