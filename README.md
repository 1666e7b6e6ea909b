# Ivlift

Ivlift is a small cell library for IHP SG13G2 that carries signals from the 1.2 V core supply (VDD) up to 3.3 V (VDDH). It holds up-shifters, level-shifting gates and one down-shifter. The cells are double height (7.56 um) on our own site, IvliftDouble, with VSS on both outer Metal1 rails and VDD on the middle rail. VDDH enters each cell on a vertical Metal2 track.

We draw every layout with `cellgen`, our C++17 generator. It reads a cell's CDL schematic and a placement solution, and writes the GDS, the LEF abstract and a short report. LSDCVS_X1, the conventional DCVS up-shifter, is the first cell and is built from a solution written by hand. The other cells, the characteriser, the shifter study and the demonstrator block follow the build order of the Ivlift architecture, and each one that is still missing stands in signoff/pending.

## Set-up and use

The project needs the SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk) and the `signoff` tool on PATH. `signoff` is present on the team's machines and is not installed by the project. The build needs CMake, a C++17 compiler, nlohmann-json, CLI11 and Catch2. `.ci/run` installs these packages on a fresh machine and then runs `make check`.

| command | does |
|---|---|
| `make` | builds cellgen and generates every cell and view that exists |
| `make check` | builds cellgen, runs the unit tests, generates the cells, runs `signoff run signoff/ivlift.toml` over everything and prints signoff/pending |

The last line of `signoff` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending with its reason. `make check` fails when any stage fails, and prints each stage's time.

A few targets serve development:

- `make signoff` and `make pending` run those two stages alone.
- `make sizing` runs the sizing benches in benches/.
- `make lef-update` copies the built LEF files into lef/ after a change to a cell. The LEF files are committed, and signoff compares them with the ones just built, so a change is committed together with its LEF. CI never runs this target.

## Folders

| folder | contains |
|---|---|
| cellgen/ | the generator's sources and unit tests |
| cells/ | the CDL schematics, written by hand and used as the LVS reference |
| lef/ | the committed cell LEF files and the IvliftDouble site |
| verilog/ | the Verilog models |
| lib/ | the Liberty files, one for each corner |
| benches/ | the ngspice benches for sizing and the study |
| tests/cases/ | placement solutions written by hand, for the cells and for small test cells |
| tests/fixtures/ | the inputs that the unit tests read |
| tests/faults/ | the faults that signoff plants |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | engineering notes, the circuits and the design review table |
| build/ | everything built, not committed |
