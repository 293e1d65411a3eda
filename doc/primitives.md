# Device primitives

Written by `doc/primitives.py` from the case table `tests/cases/primitives.py` and the report of `taskset -c 0,1 signoff run signoff/primitives.toml` at commit 2844001
(signoff 1.6c, verdict OPEN). Do not edit by hand.

Every primitive is drawn by a generator of `emmcoil.draw` with `klayout.db` and signed off by `signoff` as a cell
of `signoff/primitives.toml`: the kit's DRC, LVS against the netlist that the case table writes, and Magic's
extraction. `make` writes each case's GDS and netlist under `build/primitives/`.

## Primitives

| primitive | generator | what it draws | ports |
|---|---|---|---|
| mos | `emmcoil.draw.mos` | sg13_lv_nmos with its fingers in pairs that share a drain, gate and source buses in Metal1, and substrate ties at its ends or in a ring, and within a row longer than these reach under LU.b, joined to them in Metal2 | D, G, S and B (B left out without ties) on Metal1 |
| mirror | `emmcoil.draw.mirror` | an sg13_lv_nmos mirror in one row, the reference fingers in the middle and dummy fingers at each end, with ties as mos | D_REF, D_OUT, G, S and B on Metal1 |
| mim | `emmcoil.draw.mim` | cap_cmim between Metal5 and TopMetal1 | PLUS (TopMetal1), MINUS (Metal5) |
| resistor | `emmcoil.draw.resistor` | rppd in bars joined in Metal1 | PLUS, MINUS on Metal1 |
| tap | `emmcoil.draw.tap` | a ptap1 substrate tie or an ntap1 well tie | TIE on Metal1 |
| via | `emmcoil.draw.via` | a via stack from Metal1 up to TopMetal2 | BOTTOM (Metal1), TOP (TopMetal2) |

## Limits

Each generator refuses a size outside these with a `SizeError` that names the size and its limit.

| primitive | least | greatest |
|---|---|---|
| mos | 1 finger, w 0.3 um (a contact in its enclosure), l 0.13 um (Gat.a) | 100 fingers, w 10 um, l 10 um (the kit's nmos_maxNG, nmos_maxW, nmos_maxL); bus 10 um |
| mirror | 1 : 1, one dummy finger at each end, sizes as mos | 100 : 100, 50 dummy fingers at each end (the dummies are one device), sizes as mos |
| mim | side 1.14 um, area above 1.3 um2 (MIM.a, MIM.f) | area 5625 um2 (MIM.g) |
| resistor | w 0.5 um (Rppd.a), each bar 0.5 um long (Rppd.e), bars 0.22 um apart | w 10 um, l 1000 um, 100 bars (rppd_maxB), space 10 um |
| tap | side 0.3 um, Activ area 0.122 um2 (Act.d) | 1000 um along and 10 um across |
| via | side 2 um from Metal1 to TopMetal2 (TM2.a) | 1000 um along and 10 um across |

The greatest widths of 10 um and lengths of 1000 um of the resistor, taps and via
stacks are the library's own bounds (the kit's widest nmos finger and longest rppd), where the kit's table allows
more than a drawn cell needs.

## Cases

Each generator stands at its defaults, one other size and its least and greatest sizes; taps and via stacks,
whose only sizes are lengths, at their defaults and both ends (finding 39 of the design review). The mos also
stands at its most fingers at their least width and greatest length (`mos_long_thin`), where the ties within its
row are widened to the least areas of Activ and Metal1 (Act.d, M1.d). A tie or a via
stack is a wire that LVS cannot match alone, so its cell also holds the device that it ties or lifts, and the
area is the whole cell's. The ntap's partner is an rppd, whose bulk the LVS comparison does not hold, so the
ntap's contacts are not proved by LVS (`emmcoil:miss:ntap_tie` in `signoff/pending`).

The kit's DRC deck passes rule LU.b for a whole region of N+Activ once any part of it lies within
20 um of a substrate tie, so a long row tied only at its ends passes it. The rule asks it of
each part: `emmcoil.checks.latchup` measures each part, and `tests/test_primitives.py` runs it on every case, where
any part out of reach fails the tests. The sign-off column below holds the kit's deck only.

| case | drawn sizes (um) | partner device | area (um2) | sign-off |
|---|---|---|---|---|
| mos_default | 2 x 4 / 0.13, ends top, ties True, bus 0.5 | none | 19.673 | drc pass, lvs pass, pex pass |
| mos_other | 3 x 1.5 / 0.25, ends both, ties ring, bus 0.5 | none | 20.461 | drc pass, lvs pass, pex pass |
| mos_least | 1 x 0.3 / 0.13, ends top, ties True, bus 0.16 | none | 4.6978 | drc pass, lvs pass, pex pass |
| mos_greatest | 100 x 10 / 10, ends top, ties True, bus 10 | none | 34321 | drc pass, lvs pass, pex pass |
| mos_long_thin | 100 x 0.3 / 10, ends both, ties True, bus 0.16 | none | 2161.8 | drc pass, lvs pass, pex pass |
| mim_default | 10 x 10 | none | 125.44 | drc pass, lvs pass, pex pass |
| mim_other | 5 x 20 | none | 131.44 | drc pass, lvs pass, pex pass |
| mim_least | 1.14 x 1.145 | none | 5.4873 | drc pass, lvs pass, pex pass |
| mim_greatest | 75 x 75 | none | 5806.4 | drc pass, lvs pass, pex pass |
| resistor_default | 0.5 wide, 5 long in 1 bar(s) 0.5 apart | none | 5.634 | drc pass, lvs pass, pex pass |
| resistor_other | 1 wide, 12 long in 3 bar(s) 0.5 apart | none | 23.144 | drc pass, lvs pass, pex pass |
| resistor_least | 0.5 wide, 0.5 long in 1 bar(s) 0.5 apart | none | 1.584 | drc pass, lvs pass, pex pass |
| resistor_least_space | 0.5 wide, 1 long in 2 bar(s) 0.22 apart | none | 2.8512 | drc pass, lvs pass, pex pass |
| resistor_greatest | 10 wide, 1000 long in 100 bar(s) 10 apart | none | 22412 | drc pass, lvs pass, pex pass |
| ptap_default | ptap1, 1 x 1 | an nmos, 1 x 1 / 0.13, without ties, its body on the tie | 10.688 | drc pass, lvs pass, pex pass |
| ptap_least | ptap1, 0.3 x 0.41 | an nmos, 1 x 1 / 0.13, without ties, its body on the tie | 8.6925 | drc pass, lvs pass, pex pass |
| ptap_greatest | ptap1, 10 x 1000 | an nmos, 1 x 1 / 0.13, without ties, its body on the tie | 12755 | drc pass, lvs pass, pex pass |
| ntap_default | ntap1, 1 x 1 | the default rppd in the tie's NWell | 23.494 | drc pass, lvs pass, pex pass |
| ntap_least | ntap1, 0.3 x 0.41 | the default rppd in the tie's NWell | 18.727 | drc pass, lvs pass, pex pass |
| ntap_greatest | ntap1, 10 x 1000 | the default rppd in the tie's NWell | 12460 | drc pass, lvs pass, pex pass |
| via_default | Metal1 to TopMetal2, 5 x 5 | the default rppd, its PLUS lifted by the stack | 43.194 | drc pass, lvs pass, pex pass |
| via_least | Metal1 to TopMetal2, 2 x 2 | the default rppd, its PLUS lifted by the stack | 24.414 | drc pass, lvs pass, pex pass |
| via_greatest | Metal1 to TopMetal2, 10 x 1000 | the default rppd, its PLUS lifted by the stack | 11900 | drc pass, lvs pass, pex pass |
| mirror_default | 2 : 4 fingers of 2 / 0.5, 1 dummy finger(s) at each end, ties True, bus 0.5 | none | 46.238 | drc pass, lvs pass, pex pass |
| mirror_other | 1 : 3 fingers of 1 / 0.13, 2 dummy finger(s) at each end, ties ring, bus 0.5 | none | 37.673 | drc pass, lvs pass, pex pass |
| mirror_least | 1 : 1 fingers of 0.3 / 0.13, 1 dummy finger(s) at each end, ties True, bus 0.16 | none | 10.989 | drc pass, lvs pass, pex pass |
| mirror_greatest | 100 : 100 fingers of 10 / 10, 50 dummy finger(s) at each end, ties True, bus 10 | none | 1.3656e+05 | drc pass, lvs pass, pex pass |

What the command left out, in its own notes:

- drc: not laid out, so not checked: pair
- drc: density rules run only on cells with density = true
- drc: antenna rules are not run
- lvs: not laid out, so not checked: pair
- pex: not laid out, so not checked: pair
- pex: wire resistance is extracted only where parasitics = "rc"
