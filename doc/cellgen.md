# cellgen

cellgen places, routes and draws an Ivlift cell from its CDL schematic, and writes the GDS, the LEF abstract and a short report. The placement and routing come from its exact solver, or from a solution file given with `--solution`. Every rule value comes from the kit's DRC rule table, its technology LEF and its core-cell LEF, and every layer number from the kit's layer properties. The report lists each rule used with its value and its place in "SG13G2 Layout Rules".

```
build/cellgen/cellgen --cdl tests/cases/brute_hwell.cdl --solution-out build/brute_hwell.sol \
    --gds build/brute_hwell.gds --lef build/brute_hwell.lef --report build/brute_hwell.txt
build/cellgen/cellgen --cdl cells/LSDCVS_X1.cdl --solution tests/cases/LSDCVS_X1.sol \
    --gds build/gds/LSDCVS_X1.gds --lef build/lef/LSDCVS_X1.lef --report build/report/LSDCVS_X1.txt
```

| option | meaning |
|---|---|
| `--fold DEVICE=N` | fold a device into at least N fingers before solving |
| `--limit SECONDS` | CP-SAT limit of each check in deterministic seconds, 60 by default |
| `--tidy-limit SECONDS` | CP-SAT limit of the wiring pass after the proof, 2 by default |
| `--seed N` | CP-SAT random seed, 7 by default |
| `--max-sites N`, `--min-sites N` | widest and narrowest cell tried; a run with `--min-sites` above the lower bound proves nothing and its report says so |
| `--python FILE`, `--wrapper FILE` | the interpreter with the pinned ortools wheel (build/venv/bin/python) and the wrapper (cellgen/cpsat/solve.py) |
| `--work DIR` | folder for the model and answer files, REPORT.cpsat by default |
| `--routing flow\|paths` | the routing encoding, `flow` by default (see below) |
| `--hint FILE` | with `--routing flow`, a routed solution that sets every variable of the full check at its width as CP-SAT's hint |
| `--fix FILE` | hold the placement of a solution file while solving; the report then says `proof none` and `held FILE`, because smaller widths are refuted for that placement alone |
| `--solution-out FILE` | write the solver's placement and routing |

The schematic's `.SUBCKT` line and its `*.PININFO` line must name the same pins, because a pin left out of the subcircuit line would be drawn as an inner net with no pin in the LEF.

## Template

A cell is two kit rows high (7.56 um) and a whole number of 0.48 um sites wide. VSS runs on both outer Metal1 rails and VDD on the middle one. Metal1 tracks lie every 0.42 um from the lower rail, so the rails sit on tracks 0, 9 and 18. Tracks 1, 8, 10 and 17 are blocked, because a minimum wire there is closer than M1.e to a rail. They bind in tests/cases/brute_hvchain.cdl: a copy of cellgen whose template leaves tracks 8 and 10 free routes that cell in 9 sites, against 11 with them blocked (one run on commit cced987, December 2026, not repeated in CI). No contact is placed on a blocked track, so a thick finger as wide as its row (2.45 um) has its top contact one track short of the middle rail (tests/cases/wide_finger.sol, drawn and signed off in `make cases`). Diffusion contacts, gates and Metal2 tracks lie on the site centres.

| row | devices | diffusion (lower half, um) | gate contact track |
|---|---|---|---|
| N0, N1 in L columns | thin NMOS | 0.48 to 1.44 | 4 (14 above) |
| P0, P1 in L columns | thin PMOS | 2.06 to 3.30 | 4 (14 above) |
| N0, N1 outside H columns | thick NMOS | 1.06 to 3.51 | 2 (16 above) |
| P0, P1 in H columns | thick PMOS | 1.06 to 3.51 | 2 (16 above) |

The upper rows mirror the lower ones about the VDD rail. A narrower finger lies against its gate contact. Every diffusion stays Act.b / 2 from the left and right cell edges, so the first and last columns hold no diffusion.

Each diffusion contact sits on a track. A diffusion column's contact strip is a run of the tracks where a contact fits, and the solver chooses it:

- A strip on VSS, on VDD or on a thick PMOS's VDDH holds the rail-side track of every finger in the column, as the sources of the kit's sg13g2_inv_16 do. VSS and VDD strips then run on Metal1 to their rail.
- A lone contact is below M1.d. Where the diffusion has room for one contact only and the net does not run to a rail, its Metal1 may be lengthened one track away from the gate. Otherwise a Metal1 wire of its net must touch it.
- The tracks of a diffusion beyond its strip, and the tracks over a gate away from its contact, carry other nets' Metal1 across the device. tests/cases/cross_finger.sol crosses a 2.45 um thick NMOS that way.

Two VSS rails on their own are separate shapes, so every cell has a VSS strap: Metal2 over the whole height of one column, with a Via1 on each rail. The via keeps V1.b / 2 from the cell edge, so that a flipped neighbour's strap via in the same column stays V1.b away, and it stands on a Metal1 pad grown out of the rail (0 to 0.31 um). The Metal2 stops at the cell edge, where such a neighbour's strap joins it. The strap is part of the VSS pin in the LEF. In the rc extraction of LSDCVS_X1 the upper rail had reached the VSS pin through about 9 kOhm of substrate before the strap.

A finger whose gate is longer than one gate column allows (0.58 um between two diffusion contacts one site apart, Cnt.f on both sides) takes as many gate columns as its length needs, with no contact between its diffusions. Its gate contact sits on the gate track of the second gate column. An l of 2 um takes four (tests/cases/long_load.sol). A gate on VSS, VDD or VDDH is routed to its rail like any net: to a VSS or VDD strip or its run to the rail, to the VSS strap by a Via1, to the VDD rail by a Via1 from Metal2, or to the VDDH net.

- The L band is the kit's NWell band of the row pair that holds thin PMOS. It is carried 0.24 um past the cell edge where it would otherwise stop short of a kit neighbour's band, and it holds a VDD tie under the middle rail.
- An H well runs over both middle rows, 0.62 um beyond its thick PMOS and its VDDH tie. It must lie NW.b1 from every L band and from the band that a kit neighbour carries 0.24 um into the cell.
- ThickGateOx covers each thick device by TGO.a and TGO.c and is merged where two pieces are closer than TGO.e. Thin diffusion and gates stay TGO.b and TGO.d away from it.
- pSD covers thin PMOS by pSD.c and pSD.i and thick PMOS by pSD.c and pSD.i1, and keeps pSD.d1 from every NWell tie.
- A via pad on a strip is wider than the strip, so two pads of one net on neighbouring tracks of a strip are joined; apart they leave a notch below M1.b.

cellgen checks these distances while drawing and stops with the solution line that breaks one.

## Solution format

A solution is a text file with one statement a line. `#` starts a comment. Columns count sites from the left edge, and tracks count Metal1 pitches from the lower rail.

| statement | meaning |
|---|---|
| `cell NAME` | the subcircuit it places |
| `sites N` | the cell width |
| `wells KINDS` | optional, one letter per column: L, G or H |
| `pins NET ...` | signal nets shown as Metal1 pins |
| `fold DEVICE N` | fold the device into at least N fingers (named DEVICE.0, DEVICE.1 and so on) |
| `finger ID ROW COLUMN drain\|source` | a finger in a row, its left diffusion in the column and its gate columns after it; the last word names the left terminal |
| `tie NET ROW COLUMN` | an NWell tie in a PMOS row of an H column |
| `m1 NET TRACK FROM TO` | a horizontal Metal1 wire between two columns |
| `m2 NET COLUMN FROM TO` | a vertical Metal2 wire between two tracks |
| `via NET COLUMN TRACK` | a Via1 at a grid point |
| `strip NET COLUMN FIRST LAST` | the Metal1 of a diffusion's contact strip from one track to another, with a contact on every track of it inside the diffusion |
| `strap COLUMN` | the VSS strap |

A diffusion with no `strip` statement is contacted on every track it can take, lengthened where that is one track, as the hand-written cases are.
Neighbouring fingers share a diffusion column when they name the same column and the same net there. The drawing stage reads nothing else, so a solution can be written directly, as the ones in tests/cases are, or by a solver.

## Solver

The solver finds the least width in sites and proves it. It works on the same grid as the solution format, so its answer is a solution that the drawing stage then draws and checks again.

The placement model has one Boolean for each finger, row, column and orientation, and one for each row and column of the VDDH tie. Each finger and the tie take exactly one. Which placements and pairs are legal is not written into the model by hand. Each finger or tie alone is drawn at every place of the cell by the drawing stage's placement checks (`check_placement`), and each pair of them is drawn at every row pair and column distance up to 14 columns in a wide cell, in both orientations where two fingers could share a diffusion. An illegal pair gives a clause that forbids it. Two rules are not pairwise and are written directly. Every thick PMOS shares one H well with the single VDDH tie, so no run of free columns wider than the NW.b merge distance may split the H columns. The H well must also be at least 3.0 um wide (NW.NBL plus NBL.a, the width below which the kit's deck generates no nBuLay, design review B1).

The template is the same mirrored about the middle rail, and mirrored left to right where every gate takes an odd number of columns. The placement model therefore keeps one finger of an unfolded device in the lower half with its centre in the left half, and keeps the fingers of a folded device in order of column and row. Every placement has a mirror image or a renumbering of its fingers that meets these, so no width is lost. A held placement (`--fix`) gets none of them.

The routing model chooses each diffusion's strip with Booleans for its contacts and for the lengthening of a lone contact, with the rules of the template above. It routes every net but VSS and VDD, and VSS or VDD too where a gate sits on it, from a first terminal made of the net's rail strips and runs (and the strap or the Via1s onto the middle rail). It adds:

- Booleans for each Metal1 edge on the free tracks, each Metal2 edge on tracks 1 to 17, each via and each step along a diffusion strip;
- at most one net on every Metal1 and Metal2 grid point, with the chosen strips and the gate contacts of the placement, and the VSS and VDD strips with their runs to the rails as obstacles where those nets are not routed;
- a Metal1 wire beside every lone contact that is not lengthened (M1.d);
- one column whose Metal2 is VSS over its whole height, the strap, which no other net's Metal2 may use;
- a free Metal2 track between the ends of two nets in one column, and no two vias on neighbouring tracks of one column where only one of them sits on a strip;
- a Metal1 wire at every gate contact (M1.d);
- one column whose Metal2 carries VDDH from track 2 to track 16, the cell's VDDH pin;
- for every signal pin, one point on its strip or gate contact, or one wire pitch from it, with no other net's Metal2 on it or on the tracks above and below, so that a router can reach it (cellbrute accepts any point of the pin's Metal1, so this rule is the stricter of the two);
- one integer flow for each net, in which the first terminal sends one unit to every other terminal and to the VDDH pin. Each wire carries flow in either direction, up to the number of sinks, only where it is used, flow is conserved at every grid point, and a wire is used only where flow runs, except a stub at a gate contact and the VDDH pin column beyond the point where the flow leaves it.

`--routing paths` writes the last rule as the earlier encoding instead: one path from the first terminal to each other terminal as a Boolean flow over directed arcs, with no wire off the paths.

Before the full check, the drawing stage judges the offered placement as a whole, and cellgen routes it with its own negotiated router (cellgen/src/router.cpp, written apart from cellbrute's), with the strap in the first or the last column. Rail strips are as short as the rail-side rule lets them be. Every other strip is chosen by the router: a net may enter its diffusion on any contact track, its strip then covers every track its wires reach, and other nets' wires may cross the tracks left out. A lone contact is lengthened where it may be, and otherwise gets a Metal1 stub. Every net is routed as a tree of shortest paths, and shared points, Metal2 ends on neighbouring tracks, clashing via pads, missing gate stubs and blocked pin access points grow dearer from round to round, for at most 60 rounds. When a placement does not route, the placement model is asked for another one, up to 200, and these extra runs only look for a hint and exclude nothing. A wire that closes a loop carries no flow in the model, so the router drops such wires, and wires that end nowhere, before its routing becomes the hint. The first routing found gives CP-SAT a value for every variable: the placement, each wire, each point's owner, the pin and access choices and each wire's flow, the number of sinks beyond it. CP-SAT checks the hint like any other assignment, so a wrong hint costs time and never a wrong answer. `--hint FILE` gives the same from a routed solution file.

The encodings were compared once on this machine (20 December 2026, one worker, seed 7):

| case | paths | flow, no hint | flow, with the router's hint |
|---|---|---|---|
| LSDCVS_X1, 23 sites | OPTIMAL, 33.8 deterministic s (40 s) | UNKNOWN at 300 deterministic s (2,275 s) | second placement routed, OPTIMAL in 4.4 deterministic s (9 s) |
| brute_dcvs, 23 sites | OPTIMAL, 164 deterministic s (144 s) | UNKNOWN at 300 deterministic s (2,015 s) | 48th placement routed, OPTIMAL in 4.7 deterministic s (11 s) |
| brute_hvchain, 10 and 11 sites | INFEASIBLE 2.7, OPTIMAL 2.2 deterministic s | INFEASIBLE 0.8, OPTIMAL 1.0 deterministic s | INFEASIBLE 0.8, OPTIMAL 0.7 deterministic s |
| LSDIO_X1, 33 sites | UNKNOWN at 501 deterministic s (479 s) | not run | second placement routed in 50 rounds, OPTIMAL in 6.3 deterministic s (22 s) |
| LSDIO_X1, 34-site placement held | UNKNOWN at 500 deterministic s (375 s) | stopped unanswered after about 20 minutes | OPTIMAL in 3.2 deterministic s (8 s), hinted with cellbrute's routing of that placement |

The integer flow decides only with a full hint, so it is the default together with the router, which routed a placement of every case of `make widths`.

### Proof

Widths are tried from a lower bound upward, and each width is decided by at most two CP-SAT checks:

1. The placement model alone. INFEASIBLE excludes the width.
2. The full model, placement and routing together. INFEASIBLE excludes the width, and OPTIMAL or FEASIBLE accepts it once cellgen has checked every returned value against its own copy of the model. CP-SAT answers OPTIMAL on a satisfiable model with no objective (design review RT2). Where the router's hint is valid, the full model is first solved with the hinted placement held. Its solution accepts the width as well as one of the free model does, and only a width that this run does not settle goes on to the free model.

Any other answer (UNKNOWN at the limit, MODEL_INVALID, a wrapper that exits non-zero, an answer file that cannot be read) stops the run with no layout written. A placement that the drawing stage refuses is cut from the full model, which is then solved again, because a few of the drawing stage's rules, such as merged wells and oxide, are not pairwise. A run with `--fix` or `--min-sites` proves nothing, and its report says `proof none`.

cellgen writes each model as a binary CpModelProto under the `--work` folder. Exactly-one choices are exactly-one constraints, the routing's at-most-one rules are at-most-one constraints, the flows are integer variables with linear constraints, and the rest are clauses. The wrapper cellgen/cpsat/solve.py reads the file with the pinned ortools wheel (9.15.6755, installed in build/venv by `.ci/run`), solves it with one worker, seed 7 and a limit in CP-SAT's deterministic seconds, never in wall time, and writes the status, the times, its peak memory and the values to an answer file. The report lists, for every width and check, the status, the runs, the refused placements, the model's variables and constraints, CP-SAT's deterministic and wall seconds and the wrapper's peak memory.

The limit is 60 deterministic seconds. The largest models of `make widths`, LSDCVS_X1 and brute_dcvs, took up to 7.6 wall seconds per deterministic second on the integer flow without a hint, against 0.61 to 1.27 on the paths encoding and 2.1 to 3.4 for hinted checks, all on one core of this 8-core x86_64 machine (December 2026). At the limit an unhinted check therefore stops within about eight minutes on one core of a 2-core machine of the same speed, and every check of `make widths` needs less than 7 deterministic seconds with the router's hint. The measurements of LSDIO_X1 above were run with `--limit 500`. The wiring pass below minimises wire counts and ran up to 11.5 wall seconds per deterministic second, so it has a limit of its own, 2 deterministic seconds.

A flow can carry loops that join nothing. When a solution is read, wires that end nowhere and pieces that hold no terminal are dropped, pin access is checked again on what is left, and Metal2 of one net on neighbouring tracks is joined so that it leaves no notch below M2.b. After the proof, CP-SAT is asked once more for the routing with the fewest wires, with the placement held and the found routing as its hint. This pass is not part of the proof, and any answer but a checked solution keeps the routing as found.

### LSDIO_X1 and LSSLP_X1

LSDIO_X1 (13 devices, 15 fingers with MN1 and MN2 folded in two by their widths) is proven least at 31 sites. Its placement model refutes 15 to 30 sites, at most 27 deterministic seconds each (29 sites), and at 31 sites the router routes the second placement offered, after which the full check, held to that placement, is OPTIMAL in 4.1 deterministic seconds (11.5 s, 82,066 variables, 409 MB). These figures are from LSDIO_X1's report of `make cells` on commit 843eb4b. On the old template the diode loads and pull-downs (2.44 um) filled their diffusion columns with strips from the gate track to the rail, so no Metal1 track crossed such a column, and no offered placement routed (design review B11). Two changes of this step let it route: strips chosen by the router, and pSD and ThickGateOx joined across a gap instead of by the bounding box of both rows, which had covered the VDDH tie in 17 of 19 offered placements read one by one.

LSSLP_X1 (19 devices, 20 fingers with MN1 in two) is drawn by the solver at 38 sites but not proven least. Its placement model refutes every width up to 32 sites, the last in 372 deterministic seconds (272 s), and is UNKNOWN at 33 sites after 1,200 deterministic seconds, at 34 after 600 and at 36 after 300. At 37 sites it found a placement in 29 deterministic seconds, but the router had routed none of about 47 offered placements after seven minutes when the run was stopped. At 38 sites it finds one in 12 deterministic seconds, and the router routes the 55th offered (report of `make cells` on commit 843eb4b, about six and a half minutes in all). These runs were made once on this 8-core machine with `--min-sites` and `--max-sites` (December 2026). `make cells` therefore solves it from 38 sites with `--min-sites 38`, so its report says `proof none` and that the narrower widths were skipped.

We also gave the placement models that cellgen writes at 33 to 36 sites to CP-SAT with four workers and a wall-time limit, outside the one-worker rule of the solver (21 December 2026, commit 249cc71). It answered INFEASIBLE at 33 sites after 788 s, and UNKNOWN at 34 and 35 after 1,500 s and at 36 after 900 s. Only 33 sites is therefore excluded, and only by a run that the project's proof does not accept.

### cellbrute

`cellbrute` is written separately and shares no model code with the solver. It enumerates the placements that fit a width, in order of width, prunes them with the drawing stage's partial checks, routes each legal placement and accepts the first that the drawing stage draws. Its router first tries shortest paths one net at a time over a few pin columns, strap columns, net orders and strip choices. Where that fails, a complete search backtracks over the pin and strap columns, every legal strip and every path of each net, with sound cuts only: each unrouted net must still reach its terminals through free points, and the nets that must cross a column boundary are matched to the Metal1 tracks free to cross it. The search counts its nodes, and a placement that reaches the limit (2,000,000 nodes) stops the run with status `limit`, which fails the comparison, so cellbrute never reports a width past a placement it could not decide. `make widths` runs both tools on the cases below and compares their widths with `cellbrute/compare_widths.py`. For a library cell it takes cellgen's report from `make cells` and gives cellbrute the folds that cell's solution names, so the cell is solved once. A comparison that fails and stays in is listed in tests/cases/widths_misses.txt with its reason.

| case | rule that binds |
|---|---|
| brute_inv | a lone thin inverter |
| brute_share | a thin NAND2 with a shared diffusion and two gates on one contact |
| brute_hvstack | a stack of thick NMOS, an H well and its tie |
| brute_hwell | a thick inverter on VDDH, where the H well's distance to the cell edges sets the width |
| brute_route | a transmission-gate multiplexer with crossing nets, where Y must leave its gate contact by a via before the contact's Metal1 stub is drawn; once routing-bound, it routes at its first legal width since diffusions keep off the edge columns |
| brute_hvchain | four thick NMOS stages; with strips from the gate track to the rail no Metal1 track crossed a thick finger and the width was 11, and with chosen strips the placement model's 9 sites route (tests/cases/brute_hvchain_9.sol) |
| wells_lh_min | a thin and a thick PMOS, where NW.c + NW.b1 + NW.c1 separate the L and H wells |
| LSDCVS_X1 | the shifter, with MN1 folded in two, where the L to H well gap binds (dropping it gives 21 sites) |
| brute_dcvs | LSDCVS_X1's schematic without the fold, eight devices, the slowest case for CP-SAT's full model |
| brute_longload | a thin inverter whose PMOS load has l = 2 um and its gate on VSS |
| brute_gatevddh | a thick NMOS whose gate is on VDDH |
| gate_on_vdd | a thin NMOS whose gate is on VDD, which reaches the middle rail through Metal2 and a Via1 or through a VDD strip |
