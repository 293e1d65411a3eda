# Extraction of cells with spirals

Magic cannot extract an inductor, so every cell that holds a spiral is extracted by `emmcoil.extract`, and `signoff` simulates that netlist. You run it as

    build/venv/bin/python -m emmcoil.extract --build build CELL

which writes `build/extracted/CELL.spice` and the cell's coupling file `build/extracted/CELL.coupling.spice`. `make` does this for every cell in `CELLS`.

## Placed spirals

A spiral cell holds one `IND` marker of its own and has a segment file `build/spirals/NAME.json`, as `lg` has. The extraction looks for spiral cells before it flattens anything. A top cell that is a spiral cell holds its spiral itself. Any other cell places spiral cells as instances one level down, moved, mirrored or turned by a multiple of 90 degrees. The extraction keeps each instance's transformation and moves the end points of the spiral's segments by it. A segment's direction runs from its start to its end, so a mirror reverses the current without any sign of its own.

Each placed spiral keeps the instance name that the cell's schematic gives it. The name comes from the cell's floorplan (below), matched by cell and place, or, without a floorplan row, from the schematic's one instance of that spiral cell. Two instances of one spiral cell therefore need a floorplan.

The extraction then takes the spirals' TopMetal2, TopMetal1 and TopVia2 out of a flat copy of the layout, with the markers, the no-fill layers and every label below the top cell, and finds the nets of each spiral's two leads just outside its transformed marker, in whatever direction they leave. A lead's net is named by the top cell's labels on it. A net with no label is given one, named after the instance and the port (`XLG_LA`), so that Magic names it the same way. A net with two different labels, or both leads on one net, stops the extraction. Magic then extracts the devices and the wiring of the copy.

## The netlist

A spiral placed as an instance stays a subcircuit of its own, with the ports of its schematic (`LA`, `LB`, `VSS`), so its inductor keeps the schematic's instance path. In a bench that places the cell as `XDUT`, the inductor of the spiral `XLG` is `L.XDUT.XLG.XL1.L1` in both netlists. Inside the subcircuit, the spiral is an `inductor2` instance `XL1` with `shunt = 0`, and each port's shunt branch is written as wiring, Cox/2 to a node of its own and 2 RSi from there to `VSS`. The instance's `VSS` port is wired to the net of the spiral's shield, found by following its GatPoly up through contacts and vias to a label.

A shield tied to LA must lie on LA's net, or the extraction stops. Its GatPoly, contacts, stacked frame and TopVia2 tie are taken out of Magic's copy, because Magic would write the shield's several picofarads to the substrate as a plain capacitor from LA's net. The shunt branches then end on `LA`, and the cell's `VSS` port is wired to the substrate. The plate branch (the oxide `plate`, then `rsub` in parallel with `csub`) runs from `LA` to `VSS`, with the substrate's resistance written at the typical corner and scaled (`scale=`) by its bulk share at the corner's `RSBLK` through `spiral`, as in the model. In the spiral cell's own netlist it sits inside the cell (`Cld_pl`, `Rld_sub`, `Cld_sub`) with the cell's own figures. In a block it is written at the block's top level instead, one for each placement, as the next section describes. Nothing else may lie inside the frame of such a shield.

| file | holds |
|---|---|
| `build/extracted/CELL.spice` | Magic's devices and wiring, one subcircuit for each spiral cell placed, and the cell's subcircuit |
| `build/extracted/CELL.coupling.spice` | the guard parameter of each spiral cell, and one `K` line for each pair of spirals |
| `build/extract/CELL/` | the flat copy given to Magic, its script and its output |

## Substrate under a shield in a block

The substrate under a shield tied to LA returns to every p+ tap near it, not only to its own cell's ring, so a block solves it again with all of them. The extraction reads the taps from the block's drawn GDS as Activ under pSD that holds contacts and lies outside every NWell, which is how the library draws its guard rings and `ptap1` ties. The electrode is the spiral cell's shield plane and frame, as the model's plate takes them, moved by the placement. Each shield is then solved by the same finite-difference solve as the cell, with its cache in `build/substrate`. A block with no tap, a tap under a shield, or a solve that fails or does not converge stops the extraction. The cell's own figure is never used in its place.

The solve's sides lie 0.6 times the block's span outside it where that is more than the layers' depth, which is the cell's own margin. With a narrower margin the grid takes no graded steps between its sides and the outermost taps, and a distant tap then raises `rsub` where it should lower it. The margin itself does not move the figure. A 20 um plate with its ring 5 um away read 4571.15 ohm with margins of 754, 1500 and 3000 um, and with its own ring and a second one 3 mm away it read 4806 ohm at the cell's margin, 5 % more than alone, but 4380 ohm with a margin of 3032 um (exploration runs of the solve at commit 15082fe, outside the repository).

In a block, the spiral cell's subcircuit carries no plate branch. The extraction writes it beside the placement's instance, from the placement's LA net to the substrate, with that placement's `rsub`, `csub` and bulk share (`CXLD_pl`, `RXLD_sub` and `CXLD_sub` on the node `XLD_pl`). The oxide `plate` stays the cell's figure. Two placements of one cell, such as `XLPI` and `XLPO`, thus get their own figures, and every inductor keeps its schematic instance path. The extraction prints each placement's figures beside the cell's own:

    XLD (ld): rsub 443.7 ohm against the cell's own 560.7 ohm (0.791 times), csub 90.9 fF against 63.1 fF, bulk share 0.700

Each shield of the LNA takes about three minutes on one core, on a grid of 6 to 7.5 million cells (3.7 GB of memory was seen during the solve of `XLD`), so a build without the cache spends about nine minutes on them (`make views` at commit d478440), and a build with it about 7 s on the whole extraction of the LNA. The cache's key holds the text of the solve's module, so any edit there solves every shield again. Note that with a floating backside the 750 um bulk returns current to a distant tap with only a logarithmic fall-off. A second ring 1 mm from a 23 um shield still lowered its `rsub` by 4.6 % (4000.6 against 3816.9 ohm in `tests/test_block_substrate.py` at commit 145d3ab, which holds that case as an expected failure), so the block's figures depend on every tap of the die, also those that the block does not hold.

## Coupling

For every pair of placed spirals, M is the Greenhouse sum of the mutual terms over the placed segments of both, and k = M / sqrt(L1 L2). ngspice couples inductors of different subcircuit instances only from a deck's top level, so the `K` lines go into the coupling file, which every bench of the cell includes at its top level:

    .include $ROOT/build/extracted/lg.coupling.spice

A bench that left the file out would run with k = 0 and no message. Every `inductor2` instance therefore reads a parameter that only the coupling file defines, `coupled = {lg_coupling}` for a spiral of the cell `lg`, and ngspice stops on the undefined parameter without the file. The extraction refuses a |k| of 1 or more, a missing or repeated pair and an inductance matrix that is not positive definite, because ngspice accepts a k of 1.5 without a word.

You print the couplings of a cell with

    build/venv/bin/python -m emmcoil.extract --build build --couplings CELL

which prints one JSON list with an object for each pair (`first` and `second` are the inductors' instance paths, `m_nh` the mutual inductance in nH, and `k`). Two copies of `lg` side by side in the same orientation, centres 400 um apart, couple with k = -0.0155. Between the outer leads of the two spirals, with the inner leads grounded and 50 ohm ports, that gives S21 = -38.0 dB at 2.4 GHz, where without the coupling the two spirals share only ground (`tests/test_two_spirals.py`, at commit ddce428).

## Floorplan

A cell with more than one spiral keeps the placement of its spirals in one table, `cells/CELL/floorplan.csv`, which its layout script draws with `emmcoil.placement.place`:

| column | meaning |
|---|---|
| `instance` | the schematic's instance name of the spiral cell, starting with X |
| `cell` | the spiral cell |
| `x`, `y` | where the spiral cell's origin goes, in um |
| `rotation` | 0, 90, 180 or 270 degrees anticlockwise, after the mirror |
| `mirror` | 1 to mirror about the x axis first, else 0 |

Before a block's layout exists, its coupling file can be computed from the floorplan and the spiral cells' segment files, so that the schematic runs with it:

    build/venv/bin/python -m emmcoil.extract --build build --coupling-file CELL

Once the layout exists, the same command and the extraction take the placement from the layout, which must match the floorplan row for row. `tests/cases/two_spirals.py` draws two copies of `lg` from `tests/cases/two_spirals.csv` in this way.

## Routes

A block's RF routes carry inductance that Magic does not extract, and 0.1 nH between M1's source and the VSS pin already costs about 0.4 dB of gain. The layout script records each route that joins a spiral's lead as segments along its centre line, from the lead outward, in `build/routes/CELL.json`:

| key | meaning |
|---|---|
| `name`, `net` | the route and the schematic net it carries |
| `lead` | the placed spiral (`instance`) and its port (`LA` or `LB`) that the route joins |
| `segments` | segment records as a spiral's, kind `route`, on TopMetal2 or TopMetal1 |

The extraction sums each lead's routes into one series branch inside the spiral's `inductor2`: Greenhouse's inductance of its segments as one path (`la`, `lb`), and its resistance by equation (1) at the model's frequency on TopMetal2 and on TopMetal1 (`ra2`, `ra1`, `rb2`, `rb1`), which the model scales with the corner's sheet resistance as it does the spiral's. signoff accepts no inductor of its own in an extracted netlist, so the routes live in the spiral's model, between the port and the lead end (`L8` at LA, `L9` at LB), and are a trace of 1e-18 H on a schematic. A route is thus lumped at its spiral's port, although a part may join it partway: CP and the branch to CS join `dout` within 20 um of `ld`, and the suppressor resistors join RFIN and RFOUT partway along. The coupling file couples each route to every spiral and every other route, with the current of `L8` and `L9` flowing toward the lead, and refuses a coupling outside -1 to 1 or an inductance matrix that is not positive definite. A block whose route record is missing or garbled is not extracted.

## Route budgets

A block whose folder holds a table `budgets.csv` (instance, port, route, inductance in nH, wiring in fF) gets a line for each row after its extraction: the route's inductance at that spiral's port, as the extraction writes it, and Magic's wiring capacitance on the port's net, the sum of Magic's capacitors with the net on one side, each against its budget with "within" or "over". A table that does not parse, a row that names an instance the block does not place, or a port where the layout records no route stops the extraction. The budgets only report, so a block over budget still extracts.

## Limits

Spiral cells placed more than one level down, scaled or turned by other angles are refused. Magic's wiring capacitance is written as it comes, and the spirals' shunt branches are the model's, so the capacitance between the metal of two spirals is not in the netlist.
