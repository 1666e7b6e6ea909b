# cellgen

cellgen draws an Ivlift cell from its CDL schematic and a solution, and writes the GDS, the LEF abstract and a short report. Every rule value comes from the kit's DRC rule table, its technology LEF and its core-cell LEF, and every layer number from the kit's layer properties. The report lists each rule used with its value and its place in "SG13G2 Layout Rules".

```
build/cellgen/cellgen --cdl cells/LSDCVS_X1.cdl --solution tests/cases/LSDCVS_X1.sol \
    --gds build/gds/LSDCVS_X1.gds --lef build/lef/LSDCVS_X1.lef --report build/report/LSDCVS_X1.txt
```

## Template

A cell is two kit rows high (7.56 um) and a whole number of 0.48 um sites wide. VSS runs on both outer Metal1 rails and VDD on the middle one. Metal1 tracks lie every 0.42 um from the lower rail, so the rails sit on tracks 0, 9 and 18. Tracks 1, 8, 10 and 17 are blocked, because a minimum wire there is closer than M1.e to a rail. Diffusion contacts, gates and Metal2 tracks lie on the site centres.

| row | devices | diffusion (lower half, um) | gate contact track |
|---|---|---|---|
| N0, N1 in L columns | thin NMOS | 0.48 to 1.44 | 4 (14 above) |
| P0, P1 in L columns | thin PMOS | 2.06 to 3.30 | 4 (14 above) |
| N0, N1 outside H columns | thick NMOS | 1.06 to 3.51 | 2 (16 above) |
| P0, P1 in H columns | thick PMOS | 1.06 to 3.51 | 2 (16 above) |

The upper rows mirror the lower ones about the VDD rail. A narrower finger lies against its gate contact. Each diffusion contact sits on a track, so a contact strip covers whole tracks and is at least two tracks long for M1.d.

- The L band is the kit's NWell band of the row pair that holds thin PMOS. It is carried 0.24 um past the cell edge where it would otherwise stop short of a kit neighbour's band, and it holds a VDD tie under the middle rail.
- An H well runs over both middle rows, 0.62 um beyond its thick PMOS and its VDDH tie. It must lie NW.b1 from every L band and from the band that a kit neighbour carries 0.24 um into the cell.
- ThickGateOx covers each thick device by TGO.a and TGO.c and is merged where two pieces are closer than TGO.e. Thin diffusion and gates stay TGO.b and TGO.d away from it.
- pSD covers thin PMOS by pSD.c and pSD.i and thick PMOS by pSD.c and pSD.i1, and keeps pSD.d1 from every NWell tie.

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
| `finger ID ROW COLUMN drain\|source` | a finger in a row, its left diffusion in the column and its gate in the next; the last word names the left terminal |
| `tie NET ROW COLUMN` | an NWell tie in a PMOS row of an H column |
| `m1 NET TRACK FROM TO` | a horizontal Metal1 wire between two columns |
| `m2 NET COLUMN FROM TO` | a vertical Metal2 wire between two tracks |
| `via NET COLUMN TRACK` | a Via1 at a grid point |

Neighbouring fingers share a diffusion column when they name the same column and the same net there. The drawing stage reads nothing else, so a solution can be written directly, as the ones in tests/cases are, or by a solver.
