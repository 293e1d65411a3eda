# emmcoil

emmcoil draws RF layout primitives for the IHP SG13G2 process with `klayout.db` and models its square spirals from the segments it drew. The first cell is the gate inductor `lg` of a 2.4 GHz inductively degenerated cascode LNA: a five-turn TopMetal2 spiral strapped with TopMetal1, with a TopMetal1 underpass, over a patterned GatPoly ground shield and inside a cut p+ guard ring, extracted with its own model and signed off on its own row.

## Using it

You build every view from source and run the sign-off with

    make

and you run the tests and then the same sign-off with

    make test

Both also run the shield and spiral checks on every spiral cell and on every spiral placed in the LNA, and the check for loops round the LNA's spirals (`make checks`), and the LVS of the views without the shields' GatPoly (`signoff run signoff/lna_lvs.toml --only lvs`), which stand in where the PDK's LVS deck cannot read a shielded spiral and fail the command on any mismatch, and then `signoff run signoff/primitives.toml`, which runs the kit's DRC, LVS and extraction on every device primitive at each of its cases (`tests/cases/primitives.py`, drawn by `make` into `build/primitives/`; the datasheet is `doc/primitives.md`). Each of these steps fails the command when it fails. `make bench` times the Greenhouse sum and the Neumann integral on one core. Both `make` and `make test` set up a Python virtual environment in `build/venv` with the package and its test extra on the first run. They need these tools on your `PATH`, together with the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction check and the specification at every corner |
| `xschem` | schematic and testbench netlists |
| `magic` | device and wiring extraction of the cells |
| `ngspice` | the benches, run by `signoff`, and the model tests |
| `klayout` | the PDK's DRC deck, and its LVS deck on cells with a spiral, both run by `signoff` |
| `pdftotext` (Debian's `poppler-utils`) | reading the process specification |
| Python 3.11 | the package, with `klayout`, `numpy`, `scipy` and `pyamg` from PyPI |

A design is signed off only when the last line of its `signoff run` (`signoff/lna.toml` for the LNA, `signoff/primitives.toml` for the device primitives) reads `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of what is still open.

## The gate inductor

| figure | value | made by |
|---|---|---|
| geometry | 5 turns, 12 um wide, 3 um apart, 142 um inside, 286 um outside, strapped | `cells/lg/layout.py` |
| Ls (Greenhouse) | 7.32 nH | `make` (the model step prints it) |
| Ls (Neumann) | 7.33 nH | `emmcoil spiral` |
| Rs at 2.4 GHz, typical | 4.81 ohm | `make` |
| Cox, over the shield | 442 fF | `make` |
| RSi, shield strips and frame | 0.35 ohm | `make` |
| ωLs/Rs, model at the typical corner | 23.0 | `make` |
| Q, model at the typical corner, one port grounded | 13.8 | `make` |
| self-resonance, model | 3.85 GHz | `make` |
| ωLs/Rs, extracted `lg` at `tt` | 22.5 | `signoff run signoff/lna.toml` (bench `lgq`) |
| ωLs/Rs, extracted `lg` at `ss_hot` | 16.4 | `signoff run signoff/lna.toml` (bench `lgq`) |

These figures come from the runs at commit 41c1b4d. The row `lg_q` asks for at least 10 at every corner. The model and its checks are described in the model notes (`doc/model.md`), the cell in `doc/lg.md`, and the extraction of cells that hold spirals, with the coupling between them, in `doc/extraction.md`.

## The LNA

The LNA (`cells/lna/`) is an inductively degenerated cascode around the spirals `lg`, `ls` and `ld`, with a low-voltage cascode mirror for its bias and a suppressor spiral `lp` at each RF port. Its output network returns to VDD, and Ld's shield is tied to its VDD end, so that it stays stable with 1 nH of bond wire on every pin and one ground pin. It is laid out whole by `cells/lna/layout.py` (`build/gds/lna.gds`, with its RF routes recorded in `build/routes/lna.json`), clean in the kit's DRC and matched in LVS on the view without the shields' GatPoly, and extracted with its spirals and the inductance of its RF routes (`build/extracted/lna.spice`), on which `signoff` runs every row. After extraction it misses the gain and stability rows by far; `doc/lna.md` gives both views' figures. The benches `op`, `bias`, `sp`, `stab`, `ip3` and `p1db` in `benches/` place it as `XDUT`, and

    signoff sim signoff/lna.toml sp --schematic

runs one of them at every corner. On the schematic it meets the rows of S11, noise figure, IIP3, supply current, stability and IREF headroom at every corner and over mismatch, and misses the gain row at `ss_hot` (13.80 dB) and `ff_lossy_passives` (14.65 dB). The design, its figures and what is still open are in `doc/lna.md`.

## Command line

`emmcoil spiral` draws a spiral in memory, exactly as the library would for a cell, with its guard ring, and prints its model figures at the typical corner. It writes no file but its cache of substrate solves under `~/.cache/emmcoil` (or `$XDG_CACHE_HOME/emmcoil`). Lengths are given in um and the frequency in Hz (2.4 GHz by default). With `--shield` the spiral is modelled over the GatPoly shield that the library draws under it. The command is installed in `build/venv/bin` with the package, and `python -m emmcoil spiral` runs the same command. For the geometry of `lg`, which is drawn over a shield, the command

    build/venv/bin/emmcoil spiral --turns 5 --width 12 --space 3 --inner 142 --strap --shield

prints

    L, Greenhouse        7.323  nH
    L, Neumann           7.326  nH
    self terms              20
    positive terms          40
    negative terms          50
    Rs                   4.810  ohm
    Cox                  442.2  fF
    wL/Rs                22.96
    Q                    13.75
    self-resonance        3.85  GHz
    outer side             286  um

Without `--shield` the same spiral gives a Cox of 402.4 fF, a Q of 6.85 and a self-resonance of 9.02 GHz, with its substrate solved to its guard ring, which takes about 20 s the first time. The terms are Greenhouse's self, positive and negative terms between turn sides. Q follows equation (2) of Yue and Wong with one port grounded, and the self-resonance is where its last factor falls to zero. With `--json` the command prints one JSON object with the keys `l_greenhouse_nh`, `l_neumann_nh`, `terms`, `rs_ohm`, `cox_ff`, `wl_over_r`, `q` and `srf_ghz` instead. A self-resonance above 1 THz is printed as `over 1000` and written as `null`. A geometry that cannot be drawn or a kit that cannot be read stops the command with a one-line message and exit status 1, and a malformed argument stops it with exit status 2.

## Layout of the repository

| path | holds |
|---|---|
| `emmcoil/stack.py` | the kit's layer stack and process ranges |
| `emmcoil/draw/` | the spiral, via arrays and stacks, the ground shield (tied to its ring or to its LA lead), the guard ring, the spiral cell and the device primitives (`mos`, `mim`, `resistor`, `tap`, `mirror`, `via`), each refusing a size outside its limits, with the grid and box helpers that they share (`drawing`) |
| `emmcoil/model/` | Greenhouse and Neumann Ls, Rs by equation (1), Cs, Cox, the substrate branch, Q, and the ngspice library |
| `emmcoil/timing.py` | the timing of the Greenhouse sum and the Neumann integral (`make bench`) |
| `emmcoil/extract.py` | the extraction of cells that hold spirals, their coupling files, and the LVS view without the shields |
| `emmcoil/routes.py` | a block's RF routes from its layout's record: their inductance and resistance in series with the spirals' leads, and their coupling |
| `emmcoil/placement.py` | placed spirals, floorplans and the coupling of every pair |
| `emmcoil/checks/` | the shield check, the spiral check, both run on the spirals placed in a block (`placed`), the check for loops round them, and the latch-up reach of each part of N+Activ to a substrate tie (`latchup`, run on every device primitive case by the tests) |
| `cells/lg/`, `cells/ld/`, `cells/ls/`, `cells/lp/` | the spiral cells: layout script, schematic and symbol (both written by `emmcoil.schematic`) |
| `cells/lna/` | the LNA's schematic, symbol, floorplan and layout script |
| `benches/` | xschem testbenches and their post scripts |
| `signoff/` | the sign-off configuration, the copied specification and the pending list |
| `tests/` | pytest suites; `tests/cases/` holds inputs that the project writes, `tests/faults/` the planted faults |
| `doc/` | the model notes, the gate inductor, the shield study, the device primitives' datasheet (written by `doc/primitives.py`), the CI times and the design review |
