# emmcoil

emmcoil draws RF layout primitives for the IHP SG13G2 process with `klayout.db` and models its square spirals from the segments it drew. The first cell is the gate inductor `lg` of a 2.4 GHz inductively degenerated cascode LNA: a four-turn TopMetal2 spiral with a TopMetal1 underpass and a cut p+ guard ring, extracted with its own model and signed off on its own row.

## Using it

You build every view from source and run the sign-off with

    make

and you run the tests and then the same sign-off with

    make test

Both commands set up a Python virtual environment in `build/venv` with the package and its test extra on the first run. They need these tools on your `PATH`, together with the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction check and the specification at every corner |
| `xschem` | schematic and testbench netlists |
| `magic` | device and wiring extraction of the cells |
| `ngspice` | the benches, run by `signoff`, and the model tests |
| `pdftotext` (Debian's `poppler-utils`) | reading the process specification |
| Python 3.11 | the package, with `klayout` and `numpy` from PyPI |

A design is signed off only when the last line of `signoff run signoff/lna.toml` reads `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of what is still open.

## The gate inductor

| figure | value | made by |
|---|---|---|
| geometry | 4 turns, 18 um wide, 3 um apart, 210 um inside, 372 um outside | `cells/lg/layout.py` |
| Ls (Greenhouse) | 7.28 nH | `make` (the model step prints it) |
| Rs at 2.4 GHz, typical | 5.80 ohm | `make` |
| Cox | 360 fF | `make` |
| ωLs/Rs, model at the typical corner | 18.9 | `make` |
| ωLs/Rs, extracted `lg` at `tt` | 18.5 | `signoff run signoff/lna.toml` (bench `lgq`) |
| ωLs/Rs, extracted `lg` at `ss_hot` | 13.2 | `signoff run signoff/lna.toml` (bench `lgq`) |

The row `lg_q` asks for at least 10 at every corner. The model and its checks are described in `doc/model.md`.

## Layout of the repository

| path | holds |
|---|---|
| `emmcoil/stack.py` | the kit's layer stack and process ranges |
| `emmcoil/draw/` | the spiral, via arrays and the guard ring |
| `emmcoil/model/` | Greenhouse Ls, Rs by equation (1), Cs and Cox, and the ngspice library |
| `emmcoil/extract.py` | the extraction of cells that hold spirals |
| `cells/lg/` | schematic, symbol, layout script and the schematic's generator |
| `benches/` | xschem testbenches |
| `signoff/` | the sign-off configuration, the copied specification and the pending list |
| `tests/` | pytest suites; `tests/cases/` holds inputs that the project writes |
