# Ivlift

Ivlift is a small cell library for IHP SG13G2 that carries signals from the 1.2 V core supply (VDD) up to 3.3 V (VDDH). It holds up-shifters, level-shifting gates and one down-shifter. The cells are double height (7.56 um) on our own site, IvliftDouble, with VSS on both outer Metal1 rails, joined inside each cell by a Metal2 strap, and VDD on the middle rail. VDDH enters each cell on a vertical Metal2 track.

We draw every layout with `cellgen`, our C++17 generator. It reads a cell's CDL schematic, places and routes its transistors with an exact model that OR-Tools CP-SAT solves width by width, hinted by cellgen's own router, which proves the least width, and writes the GDS, the LEF abstract and a short report. It can also draw a solution written directly. `cellbrute`, written separately, finds the least width of small cells by enumeration, and `make widths` compares the two. LSDCVS_X1, the conventional DCVS up-shifter, is the first cell, placed and routed by the solver at its proven least width of 23 sites. The solution once written directly for it stays in tests/cases/ as a geometry case. LSDIO_X1 and LSSLP_X1, the paper's two other up-shifters, are placed and routed by the solver too: LSDIO_X1 at its proven least width of 31 sites, and LSSLP_X1 at 38 sites, where the solver's search starts because it leaves 33 to 37 sites undecided. doc/cellgen.md describes the template, the solution format and the solver. The shifter study runs inside signoff on the extracted shifters, and doc/study.md reports it. The other cells, the characteriser and the demonstrator block follow the build order of the Ivlift architecture, and each one that is still missing stands in signoff/pending.

## Set-up and use

The project needs the SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk) and the `signoff` tool on PATH. `signoff` is present on the team's machines and is not installed by the project. The build needs CMake, a C++17 compiler, nlohmann-json, CLI11 and Catch2, and the solver needs the pinned ortools wheel (9.15.6755) in build/venv, which cellgen calls through cellgen/cpsat/solve.py. `.ci/run` installs these packages on a fresh machine and then runs `make check`.

| command | does |
|---|---|
| `make` | builds cellgen and generates every cell and view that exists (GDS, LEF, report, Liberty); the three shifters take about eight minutes of one core, six and a half of them for LSSLP_X1 |
| `make check` | builds cellgen and cellbrute, runs the unit tests, compares the solver's widths with cellbrute's, generates the cells and views, checks the geometry cases, runs the sizing bench, the study's cross-checks, the bench tests and the kit reference, runs `signoff run signoff/ivlift.toml` over everything (the study benches among it), prints the time of each fault build inside it, and prints signoff/pending |

The last line of `signoff` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending with its reason. `make check` fails when any stage fails, and prints each stage's time.

A few targets serve development:

- `make signoff` and `make pending` run those two stages alone.
- `make widths` solves each case of doc/cellgen.md's cellbrute table with both tools and compares the widths, reusing the reports of `make cells` for library cells. `make brutetest` tests the comparison itself, cellbrute's router on small grids and its `--route`, which routes a written placement with cellbrute's router alone.
- `make sizing` runs LSDCVS_X1's sizing bench at both corners on its schematic. The study itself runs inside signoff: its benches study_dcvs, study_dio and study_slp (benches/study.sh) run the shifter decks on the rc extractions at every point of the locked rows. `make crosscheck` compares the study's figures with hand sums and second simulations. `make benchtest` runs the benches' tests, and `make reference` runs LSDCVS_X1's bench on the kit's sg13g2_LevelUp and compares it with the delays stated for that cell.
- `benches/run_bench.sh --deck DECK --cell NAME [POINT...]` runs one bench on one schematic, with each point in its own folder under build/bench/.
- `bash benches/levelup_study.sh` extracts the kit's sg13g2_LevelUp from the kit's layout with `signoff extract signoff/levelup.toml`, runs benches/shifter.sp on it at every point through a wrapper with our port order, and writes build/bench/levelup_study/figures.txt. `python3 benches/study_report.py` then writes doc/study.md from those figures and the report of `signoff run signoff/ivlift.toml --only spec`.
- `make cases` draws the geometry cases of tests/cases and runs signoff's drc, lvs and abutment on them (signoff/cases.toml). It then runs the kit's DRC deck on two stacked WELLS_LH_MIN with and without a strap between their VDDH pins (drc/abut_pair.py), the own check that stands in for signoff's abutment of that case. `make drctest` tests that script.
- `make lef-update` and `make lib-update` copy the built LEF and Liberty files into lef/ and lib/ after a change to a cell. These files are committed, and signoff compares them with the ones just built, so a change is committed together with its views. CI never runs these targets.

## Folders

| folder | contains |
|---|---|
| cellgen/ | the generator's sources, its CP-SAT wrapper (cpsat/solve.py) and unit tests |
| cellbrute/ | the brute-force width finder, the width comparison and its tests |
| cells/ | the CDL schematics, written directly and used as the LVS reference |
| lef/ | the committed cell LEF files and the IvliftDouble site |
| verilog/ | the Verilog models |
| lib/ | the Liberty files, one for each corner, generated by char/ |
| char/ | the characteriser (so far its Liberty writer) |
| benches/ | the ngspice benches for sizing and the study |
| tests/cases/ | test inputs we write: placement solutions and small cells, width reports for the comparison's tests, the listed width misses, and garbled inputs for the unit tests |
| tests/fixtures/ | test inputs taken from elsewhere (none yet) |
| tests/faults/ | the faults that signoff plants |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| drc/ | the kit-deck run on an abutted pair that stands in for signoff's abutment of wells_lh_min |
| doc/ | engineering notes, the circuits and the design review table |
| build/ | everything built, not committed |
