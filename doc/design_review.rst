Design review
=============

Two passes over the plan found the cases below before design work. The first looked for failures
in ordinary operation, at limits and mode changes, and in budgets, with small ngspice probes and
hand calculations. The second read the plan and the specification without simulation. Each table
gives the case, its severity, the fix in the design and the test or run that covers it now. A case
whose part is not built yet says so, and its row stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A strapped segment held one layer, so a TopMetal1 strap broke the term counts or summed
       both bars in series, and Cox was taken from the wrong metal.
     - serious
     - Segment records hold a list of layers with current shares. Terms are weighted by the
       shares, Rs is the parallel value, Cox uses the lowest metal.
     - ``tests/test_strap.py`` (term counts of strapped spirals of 1 to 5 turns, shares, Rs and
       Cox of a strap), ``tests/test_neumann.py::test_strapped_bar_is_one_conductor`` (0.173 nH
       against a hand value of 0.173 nH, and about 4 times that when listed as two bars),
       ``tests/test_neumann.py::test_neumann_agrees_with_greenhouse`` (strapped and plain, 1 to 5
       turns), ``tests/test_extract.py::test_cox_against_magic`` on the strapped ``lg`` over its
       shield, and ``tests/test_spiral_check.py::test_bridge_between_turns_fails`` (a TopMetal1
       bridge between two straps fails).
   * - 2
     - The supply current came to 5.03 mA at ``ff_hot_high`` with a simple mirror.
     - serious
     - M3 in whole fingers of M1, a replica cascode, a target of 4.3 mA.
     - The ``op`` bench at all 8 corners (``signoff sim signoff/lna.toml op --schematic``: 4.24 to
       4.36 mA), the row ``idd_mc``, and a 200-sample ``op`` run outside CI (mean 4.28 mA, sigma
       0.20 mA, mean plus three sigma 4.88 mA, worst 4.72 mA), all on the schematic
       (``doc/lna.md``).
   * - 3
     - Without on-chip decoupling and with M2's gate on VDD, mu fell to 0.90.
     - serious
     - ``vcas`` decoupled and fed through a resistor, and the stability row. The supply MIM of the
       fix was built and then taken out again, because with one VSS pin it made the LNA unstable
       (findings 21 to 24).
     - The ``stab`` bench at every corner on the schematic (``signoff sim signoff/lna.toml stab
       --schematic``: 1.063 at worst, at commit 44d8ec2, on the substrate solved to the rings) and
       ``benches/stab_probe.py``, which puts the supply MIM back and reads -0.75 with it
       (``doc/lna.md``). The row after extraction comes with the layout.
   * - 4
     - A closed guard ring reflects ohms into Lg's Rs.
     - serious
     - The ring is cut once in every layer, and the shield check fails a closed ring or frame.
     - ``tests/test_spiral.py::test_guard_ring_is_cut_once_in_every_layer``,
       ``tests/test_shield_check.py`` (a closed ring and a closed frame fail, the cut ring passes),
       and ``tests/test_neumann.py::test_guard_ring_around_lg``: the closed ring adds 2.37 ohm to
       Rs at 2.4 GHz, the cut ring under a nano-ohm.
   * - 5
     - The first shield check failed a correct shield.
     - serious
     - The check reads the drawn segments and judges the turn bodies only.
     - ``tests/test_shield_check.py``: the clean ``lg`` geometry with 1, 2 and 5 turns passes, one
       quadrant turned parallel and one strip rotated near a corner fail. The same tests found
       that the stepped lower left corners put the bottom sides of the inner turns over the left
       quadrant's strips, so that slot now runs through the corners. The fault ``parallel_slots``
       runs on every sign-off.
   * - 6
     - ngspice's noise figure refers the source to the circuit's temperature.
     - serious
     - The ``sp`` post script converts to a 290 K source.
     - ``tests/test_benches.py::test_pad_reads_its_290_kelvin_noise_figure`` (6.725 dB at 85 C,
       5.329 dB at -40 C), ``test_conversion_by_hand`` and ``test_script_fails_without_its_inputs``
       (no ``SIGNOFF_TEMP`` fails).
   * - 7
     - IIP3 was read in compression, and ``ss_cold`` has a null of the third-order coefficient.
     - serious
     - Levels from -45 dBm, at most two steps down, a stated floor.
     - ``benches/ip3.py`` prints the slope it used. ``tests/test_benches.py`` compares it with a
       hand value from a fitted third-order coefficient (``test_iip3_of_a_cubic_by_hand``), steps
       down on a bent slope, bounds a product under the floor and fails without a usable pair. On
       the schematic every corner was read at -45 and -40 dBm a tone, with slopes from 3.02 to
       3.21, and the worst IIP3 is -9.0 dBm (``doc/lna.md``).
   * - 8
     - Gain at ``ss_hot`` came to 14.98 dB with the corner's spiral loss.
     - serious
     - Every spiral needs a typical ωL/Rs of at least 16.
     - The strapped ``lg`` reaches 22.5 typical and 16.4 at ``ss_hot`` in ``signoff`` at commit
       82643d5 (the gate inductor's notes), and ``tests/test_lg.py`` holds its extracted typical
       value at 18 or more. Ld reaches 24.2 and Ls 15.7 in the model. The schematic holds the gain
       at ``ss_hot`` (``doc/lna.md``).
   * - 9
     - The benches at every corner overran CI's hour.
     - serious
     - Short benches, ``minutes`` per bench, step times printed.
     - ``.ci/run`` prints the time of each step. The LNA's benches are not built yet.
   * - 10
     - The ``spiral`` corner does not reach the substrate branch of an extracted unshielded cell.
     - minor
     - Stated as a limit; the LNA's spirals are shielded.
     - The model notes state it. The substrate branch follows ``spiral`` in the subcircuit of an
       unshielded spiral and not over a shield
       (``tests/test_spice.py::test_corner_moves_the_bulk_only``). The subcircuit's Rs follows
       ``spiral`` (``tests/test_spice.py::test_corner_resistance_follows_equation_1``), and the
       extracted shielded ``lg`` gives ωLs/Rs from 16.43 at ``ss_hot`` to 33.75 at
       ``ff_cold_high`` in the bench ``lgq`` (``signoff`` at commit 41c1b4d).
   * - 11
     - A linear scaling of the corner's Rs gave 1.61 where equation (1) gives 1.41.
     - minor
     - Rs at a corner follows equation (1).
     - ``tests/test_resistance.py``,
       ``tests/test_spice.py::test_corner_resistance_follows_equation_1`` (the strapped ``lg``,
       1.37) and ``tests/test_spice.py::test_plain_spiral_corner_resistance`` (1.41).
   * - 12
     - The ITF lists ``oxTopMetal2`` twice, and counting conductors as height misplaced TopMetal2.
     - minor
     - Read in order, only dielectrics add height, the repeat is merged with a note.
     - ``tests/test_stack.py``.
   * - 13
     - A default ``.param spiral`` in the model library would override the corner.
     - minor
     - The library reads ``spiral`` and never defines it.
     - ``tests/test_spice.py::test_library_never_defines_spiral`` and
       ``test_library_without_spiral_fails``.
   * - 14
     - The shorted-turn fault cannot be an LVS fault.
     - minor
     - A ``command`` fault on the spiral check, and a ``tool:`` row for the LVS part.
     - The fault ``shorted_turn`` in ``signoff/lna.toml`` and the row
       ``emmcoil:lvs:shorted_turn`` in ``signoff/pending``.
   * - 15
     - M1 keeps only 140 mV above saturation at ``ss_cold``.
     - minor
     - The ``op`` bench prints each device's margin.
     - ``op`` prints ``margin_m1_v`` to ``margin_m4_v`` at every corner; on the schematic M1 keeps
       at least 0.18 V (``ff_hot_low``) and M2 at least 0.29 V (``ss_cold``) with the replica bias. The crossing run and the run
       after extraction are not made yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The extracted LNA adds each spiral as its own ``inductor2``, so the coupling between
       neighbouring spirals is lost. For ``lg`` beside a 4.85 nH spiral with centres 400 um
       apart, the Greenhouse sum over both placed spirals gives M = 262 pH (k = 0.044, ωM = 4 ohm),
       more than the case assumed.
     - serious
     - The LNA's extraction must write the mutual inductance of every pair of spirals, with its
       sign, from their placed segments.
     - ``tests/test_review_cases.py::test_neighbouring_spirals_couple`` shows the size. The
       extraction writes the coupling of every pair (findings 16 to 20 below). The LNA is not
       built yet.
   * - 2
     - No check reads TopVia2. ``lg`` with its inner via array removed is read by the PDK's LVS
       deck as the same inductor (``w = 18u``, ``s = 3u``, ``d = 294u``, ``nr_r = 2``), and the
       extraction inserts a working model, so an open spiral passes. A stray cut where the
       underpass crosses a turn shorts turns in the same way.
     - serious
     - The generator records every via array in the segment file (done). The spiral check must
       compare TopVia2 inside each marker with that record, so that missing and extra cuts fail.
     - ``tests/test_review_cases.py::test_open_inner_via_fails_the_spiral_check`` and
       ``test_stray_via_over_the_underpass_fails_the_spiral_check``.
   * - 3
     - Frame, ties, ring and VSS wiring can close a loop together that none of them closes alone.
       A loop closed 10 um outside ``lg`` in the ring's own metal adds 2.6 ohm to its Rs by the
       Greenhouse sum, which takes ωLs/Rs from 18.9 to about 13 at the typical corner.
     - serious
     - The shield check looks for loops round the spiral over all connected conductors together
       (frame, ties, ring and VSS wiring through their vias). The fix first asked for one tie a
       frame, but the frame's own resistance then put 4.3 ohm in RSi and took Q from 13.8 to 11.3,
       so the frame has nine ties. The loops that they close do not go round the spiral and add
       14.5 milliohm to Rs.
     - ``tests/test_review_cases.py::test_ring_cut_bridged_by_wiring_fails_the_shield_check``,
       ``tests/test_shield_check.py``,
       ``tests/test_neumann.py::test_loops_between_the_shield_ties_add_little``, and
       ``test_loop_closed_around_lg_adds_resistance`` for the size.

Spiral coupling
---------------

The plan's extraction section was amended for the coupling of the spirals in one cell, and a
reviewer worked concrete cases through the amendment. The project's extraction now finds placed
spirals, keeps the schematic's instance paths and writes each cell's coupling file
(``doc/extraction.md``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 16
     - One coupling file could not serve the schematic and the extracted netlist, because the
       extraction flattened the spiral to another instance path.
     - serious
     - The extraction keeps each spiral cell as a subcircuit at the schematic's instance path, and
       the file is computed from the floorplan before the layout exists.
     - ``tests/test_two_spirals.py::test_one_coupling_file_serves_both_netlists`` (both netlists of
       the two-spiral case with one file, no ngspice error) and
       ``test_floorplan_and_layout_give_one_coupling_file``.
   * - 17
     - A bench without the coupling file ran cleanly with k = 0.
     - serious
     - Every ``inductor2`` instance reads ``coupled = {CELL_coupling}``, which only the coupling
       file defines.
     - ``tests/test_placement.py::test_deck_without_the_coupling_file_stops``,
       ``tests/test_two_spirals.py::test_netlist_without_the_coupling_file_stops`` and
       ``tests/test_placement.py::test_coupling_file_holds_one_line_a_pair`` (0, 1 and 3 lines for
       1, 2 and 3 spirals).
   * - 18
     - Nothing fixed the sign of k, and a mirror given a sign of its own would flip it.
     - serious
     - End points are moved by the transformation and no sign is added.
     - ``tests/test_placement.py::test_coupling_signs`` (side by side negative, mirrored neighbour
       positive, concentric positive), ``test_mirror_reverses_the_segments`` and
       ``test_coupling_against_neumann`` (a placed pair within 0.1 % of the Neumann integral).
   * - 19
     - A moved or mirrored ``lg`` stopped the extraction, which flattened first and looked for labels
       in the spiral's own frame.
     - serious
     - Placed spirals are found before flattening, and the lead nets on the transformed leads.
     - ``tests/test_placement.py::test_placed_lg_is_extracted_on_its_nets`` (at the origin, moved
       600 um, mirrored, turned 90 degrees, and all at once, labelled and unlabelled) and
       ``test_joined_unlabelled_leads_share_one_net``.
   * - 20
     - ngspice accepts k = 1.5 without a warning.
     - minor
     - The extraction refuses |k| >= 1, a missing pair and a matrix that is not positive definite.
     - ``tests/test_placement.py::test_coupling_of_one_or_more_is_refused``,
       ``test_coupling_just_inside_one_is_written_inside``,
       ``test_missing_repeated_and_stray_pairs_are_refused`` and
       ``test_matrix_that_is_not_positive_definite_is_refused``.

Stability with one ground pin
-----------------------------

The first LNA read mu = -0.99 at every corner with 1 nH on every pin. Exploration runs took the
loop apart one part at a time, and ``benches/stab_probe.py`` puts each part of the fix back in the
design of commit 57164ca.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The one VSS bond carried the input loop and the return of the output tank, CV and the
       supply MIM, and the supply MIM resonated with the two bonds near 1.6 GHz.
     - critical
     - Ld, Cp and CV return to VDD, and no MIM lies across VDD and VSS. The supply is decoupled
       on the board.
     - The ``stab`` bench at every corner, and ``benches/stab_probe.py``: a 60 um supply MIM in
       series with 10, 30, 100 and 300 ohm gives -0.75, -0.17, 0.42 and 1.02 at commit 44d8ec2.
   * - 22
     - A shield on its ring puts a spiral's Cox from the drain to VSS, which couples the output
       into the VSS bond, and the library could tie a shield to nothing else.
     - critical
     - A shield can be tied to its LA lead through a frame stacked up to TopMetal1
       (``tie="LA"``). ``ld`` and the suppressors ``lp`` are tied so. The shield check follows the
       tie up to the lead and fails a shield tied to both, and the fault ``untied_la`` drops the
       tie's TopVia2 and must fail it.
     - ``tests/test_shield_tie.py`` (the tie drawn, recorded and checked, a missing TopVia2, a tie
       to the ring as well, a record that disagrees, garbled inputs), the fault ``untied_la`` in
       ``signoff/lna.toml``, and ``benches/stab_probe.py``: the suppressors' shields on their rings
       give 0.59 at commit 44d8ec2.
   * - 23
     - A shield tied to a lead meets the substrate through its own oxide, 6.08 pF for ``ld``, and
       Magic writes that as a plain capacitor from LA's net to the substrate.
     - serious
     - The model adds the plate branch, the oxide in series with the substrate under the shield,
       and the extraction takes such a shield out of Magic's copy and writes the model's branch.
       The substrate under the shield was first an estimate on a half-space, and it is now solved
       to the ring (finding 25).
     - ``tests/test_shield_tie.py`` (the plate against a hand value and against Magic, the branch
       in ngspice, the extraction's netlist) and ``benches/stab_probe.py``.
   * - 24
     - With DC-blocked ports, mu tends to exactly 1 at 0.1 GHz, and at 20 GHz the bonds leave both
       ports nearly lossless too, so no lossless network could reach 1.05 at either end.
     - serious
     - ``rppd`` bleed resistors from RFIN and RFOUT to VSS, and at each port a 0.36 nH spiral
       ``lp`` with 33 ohm across it in series, about 20 ohm at 20 GHz and 1 ohm at 2.4 GHz. They
       cost about 1 dB of gain at ``ss_hot``, won back by a wider Ld.
     - The ``stab`` bench at every corner (least mu at 0.1 GHz and at 20 GHz above 1.06).

The substrate returned to the ring
----------------------------------

A finite-difference solve of the substrate under the shields of ``ld`` and ``lp`` as drawn, with
the ring as the return, put the model's half-space ``rsub`` at well over twice the resistance to
the ring, and the stability row failed on the solved figures. The plan's substrate paragraph was
amended, and these findings of the third review are covered as follows. Findings 27, 29 and 30 are
covered in the next section. Findings 28 and 32 belong to the layout and the extraction, and stand
in ``signoff/pending`` until those are built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The stability row rested on ``rsub`` from a disc on a half-space, about 2.4 times the
       resistance to the ring 5 um outside the shields. On the solved figures mu fell to 1.024 at
       ``ff_cold_high``, and to 0.825 with both at 0.7 times.
     - serious
     - RSi, CSi, ``rsub`` and ``csub`` come from a finite-difference solve to the ring's taps
       (``emmcoil.model.finite_difference``), cached by geometry. The rings of ``ld`` and ``lp``
       lie 60 um from their markers, which raises ``rsub`` to 561 and 1556 ohm without a resistor
       in the signal path.
     - ``tests/test_finite_difference.py`` (a far return against rho/4a, a slab over a grounded
       backside, a grid one step finer, the bulk share against a solve at 0.75 and 1.25 times),
       ``tests/test_substrate_drawn.py`` (the model within 15 % of a solve of the drawn GDS of
       ``ld``, ``lp`` and ``lg`` without its shield), the ``stab`` bench at every corner (1.063 at
       worst), and ``benches/stab_probe.py`` (1.056 with ``rsub`` at 0.7 times, 1.065 at 1.4 times).
   * - 26
     - The extracted netlist wrote a shield's plate branch at the typical substrate resistivity, so
       ``spiral = -1`` did not reach it.
     - serious
     - The extraction writes ``rsub`` at its typical value with a ``scale`` that moves its bulk share
       with ``RSBLK`` through ``spiral``, as in the model.
     - ``tests/test_shield_tie.py::test_extracted_plate_branch_follows_the_corner`` (the extracted
       branch against the model's and a hand value at ``spiral`` = -1, 0 and 1). The ``stab`` run on
       the extracted LNA waits for its layout.
   * - 31
     - ``csub`` from R C = rho eps is wrong in a substrate of two layers whose resistivities differ
       by 2.5 times.
     - minor
     - CSi and ``csub`` are silicon's permittivity times the conductance of the same geometry
       solved at unit conductivity.
     - ``tests/test_finite_difference.py`` (the slab's capacitance against a parallel-plate hand
       value within 1 %, and R C of a two-layer slab against eps times the mean resistivity).

The bias and the source loop
----------------------------

The LNA's bias moved to a low-voltage cascode mirror that runs from its own supply, and the design
was checked with the source route's inductance added. The figures come from the runs named in
``doc/lna.md`` at commit 153b1eb.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 27
     - Inductance in the source loop is not extracted. 0.1 nH more between M1's source and the
       VSS pin took the gain at ``ss_hot`` from 15.40 to 14.88 dB on the former design, under the
       row.
     - serious
     - The new bias and a smaller Cp (2.5 um for 3.5 um) raise the gain at ``ss_hot`` to 15.61 dB,
       and to 15.32 dB with Ls raised by 0.1 nH. The layout's routes and their extraction wait for
       the layout.
     - ``benches/source_loop.py`` on the sign-off run (every row met at ``ss_hot``, ``tt`` and in
       the 20 samples with Ls raised by 0.1 nH), with its tests in ``tests/test_benches.py``. The
       Neumann comparison of a route and the extracted benches wait for the layout.
   * - 29
     - A divider for ``vcas`` moves it by about 0.18 V over the supply range, more than the window
       between M1's saturation and M4's.
     - minor
     - ``vcas`` comes from two diode-connected 1 um devices fed from VDD through 21 kohm. It moves
       by 0.13 V over the supply range at ``tt``, and its impedance is 7.6 to 18.3 kohm. The window
       is still narrower than that at the fast corners, so the sizes keep M1 at least 0.11 V above
       saturation and let M4 leave saturation by up to 86 mV at ``ff_hot_high``, which moves the
       mirror's ratio by about 0.2 %.
     - The ``bias`` bench at every corner (each device's margin and the bias nodes), the ``op``
       bench at ``tt`` with VDD at 1.08 and 1.32 V (4.276 and 4.310 mA), and the
       ``iref_headroom`` row on the schematic (0.336 V at ``ss_cold`` against 0.2 V).
   * - 30
     - The ``op`` bench read margins by schematic names, so ``idd``, ``idd_mc`` and
       ``iref_headroom`` would not be read after extraction.
     - minor
     - ``op`` prints only ``idd_ma``, ``v_iref_v`` and ``iref_headroom_v``, from the bench's own
       nodes. The margins moved to the ``bias`` bench, which has no row and runs on the schematic
       only.
     - The ``op`` bench in every sign-off run. Its run on the extracted netlist waits for the
       layout.

The primitives' sign-off
------------------------

Every device primitive moved to ``signoff run signoff/primitives.toml``, and the project's own runs of
the kit's DRC and LVS decks left the tests, the last of them (the LVS deck on a shielded spiral) at
commit e4da7f8. Findings 35 and 39 of the fourth review are covered as
follows. Findings 33, 34, 36, 37 and 38 belong to the differential pair, which is not built yet; its
three rows stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 35
     - CI ran only ``signoff/lna.toml``, so a landing that broke a primitive or the pair would pass
       CI.
     - serious
     - ``make test``, which ``.ci/run`` calls, runs ``signoff run signoff/primitives.toml -v`` whole
       as its own timed step after the LNA's sign-off and its LVS stand-in, and the command fails when
       that step fails (SIGNOFF FAIL exits 1).
     - The step in the Makefile's ``test`` target. Its run at commit 4da1b58: drc, lvs and pex pass on
       all 26 cells, and the verdict is SIGNOFF OPEN, open only on the pair's three rows.
   * - 39
     - Four sizes of every generator would bring the kit's DRC near the step's budget of 5 minutes on
       two cores.
     - minor
     - Taps and via stacks stand at their defaults and both ends only; every other generator at its
       defaults, one other size and both ends, each case its own cell: 26 cells.
     - ``taskset -c 0,1 signoff run signoff/primitives.toml`` at commit 4da1b58: 51 s wall for the whole
       run, DRC 50 s of it (``doc/ci.md``). No sheet cell was needed.

The LNA's layout
----------------

The block is laid out from the library (``cells/lna/layout.py``). Finding 28 and the LVS of the block
are covered as follows. Findings 26, 27 and 30 wait for the block's extraction, and finding 32 for the
datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 28
     - Joining the cut rings into one VSS net could close the loop that a ring's cut opens, and a
       loop round ``lg`` would put 3.3 to 5.4 ohm into its Rs.
     - serious
     - Each ring is tied to the VSS bus at one point of its bottom side, and the cut lies in its top
       side. ``emmcoil.checks.loops`` checks the flat block: no conductor of any layer, joined
       through its contacts and vias, may close a loop round a placed spiral's footprint.
     - ``tests/test_loops.py`` (a VSS strap across a ring's cut fails, a loop beside a spiral
       passes, a missing, garbled or markerless input fails, and more), and the check on ``lna``
       in ``make checks`` (5 footprints, no loop, at commit f6ce7ed).
   * - LVS
     - The kit's LVS deck extracts a spiral over its shield as no device, so the block's ``lvs`` item
       cannot pass.
     - serious
     - The item stands as the ``tool:`` row ``lna:lvs:lna``. The same LVS on the view without
       the shields' GatPoly stands in, with the shield and spiral checks on every placed spiral cut
       out of the flat block (``emmcoil.checks.placed``). The stand-in runs from its own
       configuration, ``signoff/lna_lvs.toml``, because run from ``signoff/lna.toml`` the ``tool:``
       rows held its failures open: with IREF's label taken off the view, that run ended OPEN and
       exited 0, and the new one ends in SIGNOFF FAIL.
     - ``signoff run signoff/lna_lvs.toml --only lvs``: 24 devices and 5 ports match
       (at commit f6ce7ed), in CI; ``tests/test_placed.py`` (a strap across one placement's cut fails
       that placement only, in both orders).

The LNA after extraction
------------------------

The block is extracted with its spirals and the inductance of its RF routes, and every row runs on the
extracted netlist (``doc/lna.md``, section "Results after extraction"). Findings 26, 27 and 30 are
covered as follows. The rows that the extraction left missed stay in ``signoff/pending`` with their
extracted figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 26
     - An extracted shield's plate branch at the typical resistivity would read too high an
       ``rsub`` at ``spiral = -1``.
     - serious
     - The extraction writes the plate branch with the model's scale by ``spiral``, in ``lna`` as
       in the spiral cells.
     - ``tests/test_shield_tie.py::test_extracted_plate_branch_follows_the_corner``; ``stab`` at
       ``tt`` on the extracted ``lna`` reads 1.066 against 1.069 on the schematic, within 0.01
       (``signoff run signoff/lna.toml`` at commit 87e5689).
   * - 27
     - Inductance in the source loop and the other RF routes is not extracted by Magic.
     - serious
     - The layout records every RF route that joins a spiral's lead as segments; the extraction
       writes each lead's Greenhouse inductance and its resistance by equation (1) in series inside
       the spiral's model, and couples every route to every spiral and route. signoff accepts no
       inductor element of its own in an extracted netlist, so the routes live in the model.
     - ``tests/test_routes.py`` (the gate route within 3 % of the Neumann integral, the straight VSS
       route against a hand value, direction of the coupling, garbled records), ``tests/test_spice.py``
       (a route adds in series at both corners), and the sign-off run at commit 87e5689: the source
       loop adds 0.10 nH, and gain at ``ss_hot`` falls from 15.61 to 9.09 dB, mostly from the
       layout's capacitance on ``dout``.
   * - 30
     - The ``op`` bench read margins by schematic names, which extraction renames.
     - minor
     - ``op`` prints only its pin figures; the margins stay in the ``bias`` bench, on the schematic
       only, as the bench says.
     - ``idd``, ``idd_mc`` and ``iref_headroom`` run on the extracted netlist in every sign-off:
       4.36 mA, 4.82 mA and 0.336 V at worst (commit 87e5689).

Sized on the view that is signed off
------------------------------------

The first extracted LNA read 9.09 dB of gain at ``ss_hot`` against 15.61 dB on its schematic. The plan
was amended so that the schematic is sized on the devices that the extraction writes, the ``ip3`` bench
fits a busy machine, and the substrate under a shield tied to LA is solved with the whole block around
it. Findings 40, 41, 43 and 44 of the fifth review are covered as follows. Finding 42 belongs to the
LNA's sign-off, which is not done yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 40
     - A compact floorplan with ``lg`` and ``ld`` face to face couples Lg and Ld by -0.012 to -0.018,
       and S11 at ``ff_cold_high`` moves about 0.5 dB for every 0.001 of k.
     - serious
     - The compact floorplan turns ``lg`` and ``ld`` to face each other across a slot that holds the
       devices and ``ls``, which keeps |k| between Lg and Ld at or under 0.005. Candidates are compared
       by their coupling before any is drawn.
     - ``benches/couplings.py`` and ``tests/test_coupling_table.py``: five candidates in
       ``cells/lna/candidates/`` give k between Lg and Ld of -0.0028 to -0.0022. The drawn floorplan
       reads -0.00217 (commit 408550c), and its extracted view reads S11 at -19.17 dB at worst before
       any retune. The retune check on copies of that view with its own coupling file held S11 at
       -10.3 dB at every corner with 14.01 dB of gain at ``ss_hot`` and a least mu of 1.050
       (``benches/retune.py``, the LNA's document). The sign-off's retune at 8 corners has not run.
   * - 41
     - Neighbouring rings lower ``rsub`` under a shield tied to LA below its cell's figure, and the
       stability row rests on it.
     - serious
     - The extraction solves ``rsub`` and ``csub`` of every placement of a shield tied to LA with
       every substrate tap of the block's GDS, and writes each placement's plate branch at the
       block's top level. ``benches/stab_probe.py`` scales those branches.
     - ``tests/test_block_substrate.py`` (a second ring beside the shield lowers ``rsub``; the shield
       with only its own ring returns its cell's figure; a ring 1 mm away still lowers it by 4.6 %,
       an expected failure listed as ``emmcoil:miss:far_neighbour``, because the floating bulk's
       fall-off is logarithmic; no taps, a tap under the shield and a solve that does not converge
       fail), ``tests/test_extract.py::test_block_writes_each_placement_its_own_plate``. The solve
       gives 443.7 ohm for ``XLD`` (0.791 times its cell's 560.7 ohm) and 1352 and 1350 ohm for
       ``XLPI`` and ``XLPO`` (0.87 times). ``stab`` on the extracted view reads 1.0195 at worst
       (``ff_cold_high``) against 1.0276 with the cells' own figures, and ``stab_probe`` 1.0172 with
       ``rsub`` at 0.7 times and 1.0123 at 1.4 times (commit 145d3ab). The row and the aim at 0.7
       times are not met yet.
   * - 43
     - A cap of 60,000 time points over four levels leaves too little time a level, and tones at the
       band's edges put IM3 out of the band.
     - minor
     - Tones at 2.425 and 2.450 GHz, 3.2 ps steps, a 40 ns window from 20 to 60 ns, because 5 ns of
       settling read IIP3 8 dB off on the extracted block. The levels at -50 and -55 dBm run only where
       the slope needs them, and the post script fails above 60,000 time points, so a corner can step
       down once, not twice, which the LNA's limits record.
     - ``tests/test_benches.py`` (floor and grid orders, the cap just past 60,000, a slope just past 0.3,
       IM3 just under the floor margin, missing and garbled files, the deck's stepping on a polynomial
       stand-in, and ``benches/ip3_floor.py``, the linear copy, at -220.39 dBm against the block's
       -126.80 dBm). ``signoff sim signoff/lna.toml ip3`` on the same extracted netlist reads 1.487
       against 1.574 dBm at ``tt`` and 0.443 against 0.420 dBm at ``ss_cold`` (commits 6810194 and
       15082fe), 48 s against 262 and 298 s. The longest run on two busy cores took 104 s, under
       ``minutes = 6``.
   * - 44
     - One-finger instances with the kit's defaults get unshared diffusions, and one device of many
       fingers carries a third less gate capacitance than the fingers that Magic extracts.
     - minor
     - The schematic places every finger as its own instance, drawn by ``symbols/nmos_finger.sym``
       with the layout's ``as``, ``ad``, ``ps`` and ``pd`` (0.76 pm2 and 4.38 um a side for a shared
       strip, 1.52 pm2 and 8.76 um for a strip at the end of a run).
     - ``benches/bare_devices.py`` and ``tests/test_bare_devices.py``: at ``tt`` the schematic reads
       15.57 dB of S21 and the extracted view without Magic's wiring and the routes 15.53 dB, S11
       within 0.29 dB (commit 15fe7b9). The LVS stand-in matches 88 devices. Every row on the
       schematic before and after is in the LNA's document: gain at ``ss_hot`` 15.61 to 13.80 dB.

