# Spiral model

The model of a spiral is computed from the segments that `emmcoil.draw.spiral` drew, which are written to `build/spirals/NAME.json`, and from the layer stack that `emmcoil.stack` reads from the PDK. Nothing in it is typed in beside the geometry. It follows "Design Strategy of On-Chip Inductors for Highly Integrated RF Systems" (Yue and Wong), section 3, and its circuit is the pi model of that paper's figure 1.

## Layer stack

The ITF file `libs.tech/parasitics/itf/sg13g2_typ.itf` is read in order. Its layers are listed from the top down, and a conductor sits at the bottom of the dielectric listed just above it, so only dielectrics add height. The file lists `oxTopMetal2` twice in a row. The two entries are merged into one layer of 3 um, and the reader keeps a note that says so. TopMetal2 then starts 11.63 um above the substrate, and the oxide between TopMetal1 and TopMetal2 is 2.8 um thick, which gives 12.97 aF/um2 against the specification's `CATOPMET2` of 13 aF/um2.

The process figures come from the PDK's "SG13G2 Process Specification", Rev. 1.2, which is read through `pdftotext`. It gives the epitaxial layer and the bulk in section 1.1 and these ranges in section 2.13:

| name | low | target | high | unit |
|---|---|---|---|---|
| `RSBLK` | 37.5 | 50 | 62.5 | ohm cm |
| `RSTM2` | 7.5 | 11 | 14.5 | mohm/sq |
| `RSTM1` | 15 | 18 | 21 | mohm/sq |
| `TC1RSTM2` | | 3800 | | ppm/K |
| `TC1RSTM1` | | 3700 | | ppm/K |

A missing file, a missing figure or a line that does not parse stops the build with a message that names it.

## Figures

| figure | method |
|---|---|
| Ls | Greenhouse's sum over the drawn segments (section 3.1): Grover's self inductance of each bar and the mutual inductance of each parallel pair at the geometric mean distance of their cross sections, positive where the currents run the same way |
| Rs | equation (1) of section 3.2 for each segment at the design frequency, with rho = sheet resistance times thickness, the parallel value of a segment's layers, and the TopVia2 arrays at 1.1 ohm a cut over the number of cuts |
| Cs | the underpass area under the turns, over the TopMetal1 to TopMetal2 oxide |
| Cox | the spiral area over the oxide below its lowest metal, with a fringe term along its outline (Yuan and Trick's edge term), halved between the two ports |

The turn segments of an N-turn spiral give 4N self terms, 2N(N-1) positive and 2N^2 negative mutual terms. The terms of the leads, the underpass and the stub are listed apart from them (`greenhouse.terms`, where `turns_only` is false).

Each segment holds a list of layers with their share of the current, so that a TopMetal1 strap under the turns can be added without changing the term counts. The gate inductor has no strap yet.

CSi, RSi and Q by equations (2) to (4) are not built yet. Until they are, the shunt branch of the model is Cox alone, and `rsi` and `csi` are written as 0.

## ngspice library

`make` writes `build/models/inductor2.lib` with `.subckt inductor2 p m sub` and one standalone subcircuit `NAME_model p m sub` a spiral in `build/models/NAME.lib` for your own benches.

| parameter | meaning |
|---|---|
| `w`, `s`, `d`, `nr_r` | the PDK LVS deck's readings of the layout, compared by LVS and not used by the model |
| `ls`, `rs`, `cs`, `cox` | Ls, Rs at the typical corner and 27 C, Cs and Cox |
| `rs1`, `rsv` | the parts of `rs` in TopMetal1 and in the via arrays |
| `rsi`, `csi` | the substrate branch, not built yet |
| `shunt` | 1 for the shunt branches, 0 for an extracted netlist, which writes them as wiring capacitance |
| `turns`, `din` | the true turns and inner diameter, which LVS does not compare |
| `freq` | the design frequency of `rs` |

The library reads the global parameter `spiral` and never defines it, because a default in an included file would override the corner's value. Rs is evaluated again at each corner by equation (1), with the TopMetal2 and TopMetal1 sheet resistance of the corner (`spiral = -1` the highest, `+1` the lowest, 0 the target) and the simulator's temperature. The rise at `spiral = -1` and 85 C is 1.41 times the typical value, where a linear scaling of the sheet resistance would give 1.61, because the skin depth grows with the resistivity. The via arrays are held at their typical value.

## Checks of the figures

| figure | second method | test |
|---|---|---|
| Ls | a hand value for one 250 um bar, the closed-form filament mutual against a numerical double integral, and the modified Wheeler formula within 10 % | `tests/test_greenhouse.py` |
| Rs | a hand calculation of equation (1) for one segment at the typical corner and at `ss_hot` | `tests/test_resistance.py` |
| Cs and Cox | hand values for simple cases | `tests/test_capacitance.py` |
| Cox | Magic's capacitance of the spiral net in `lg` as drawn, within 25 % (360 fF against 312 fF) | `tests/test_extract.py` |
| the written subcircuit | an ngspice AC run of `-1/Y21` against the Python figures within 2 %, at the typical corner and at `spiral = -1` and 85 C | `tests/test_spice.py` |

The Neumann-integral check of Ls comes in a later issue.

## Limits

The fringe part of Cox closes the gaps between turns that are no wider than the metal's height above the substrate before it takes the outline, so Cox steps when a spacing crosses that height (11.6 um for TopMetal2). Proximity effect between turns is left out, as in the paper.
