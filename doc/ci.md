# CI times

`.ci/run` was run once pinned to two cores (`taskset -c 0,1 bash .ci/run` on a clean clone of commit 0e5b641, with an empty HOME), and each step is set against its budget in the plan's CI table. The run ended with exit 0 after 1764 s, 29.4 minutes, within the 60 minutes that CI may take there.

| step | budget on two cores | time on two cores |
|---|---|---|
| install | with the build, 5 min | 3 s |
| build every view (`make views` inside `make test`) | with the install, 5 min | 66 s |
| pytest | 5 min | 319 s |
| shield, spiral, placed-spiral and loop checks | (not in the table) | 10 s |
| LNA sign-off: DRC, LVS and extraction, benches at 8 corners, 20-sample runs, `p1db`, faults | 8 + 20 + 5 + 10 = 43 min | 1290 s |
| LVS without the shields (`signoff/lna_lvs.toml`) | with the LNA's DRC and extraction | 23 s |
| primitives: DRC, LVS and extraction of every case | 5 min | 53 s |
| total | 58 min | 1764 s |

pytest runs on one thread whatever the cores, and took 5.3 minutes, a little over its 5. The build time is what is left of `make test` after its timed steps. That run held the three spiral faults and none of the LNA's `halved_input` faults, which came later.

The primitives' step alone was timed before, pinned to the same two cores (`taskset -c 0,1 signoff run signoff/primitives.toml` at commit 4da1b58): 51 s wall, 87 s user and 6 s system CPU, with DRC at 50 s, LVS at 44 s and extraction at 44 s of the command's own time.

## The ip3 bench

The `ip3` bench runs two levels of 18,758 time points at every corner unless the IM3 slope asks for a third, and it may take at most 60,000 a corner (the LNA document, Two-tone bench for IIP3). Its runs were timed on the extracted netlist at commit 6810194, pinned to two cores with `taskset -c 2,3 signoff sim signoff/lna.toml ip3 --corner C`. For the busy cores, `taskset -c 2,3 signoff run signoff/lna.toml --only spec` ran at the same time from a clone of commit 2830a2c (the same bench), twice, which keeps two ngspice runs of its own on those cores. One `sp` run (`signoff sim signoff/lna.toml sp --corner C --samples 0`) was timed at the same corner under the same load.

| corner | load on cores 2 and 3 | ip3 | sp | ratio |
|---|---|---|---|---|
| `tt` | none | 48.1 s | 10.7 to 11.4 s | 4.2 to 4.5 |
| `tt` | first `--only spec` run | 90.0 s | 24.2 s | 3.7 |
| `tt` | second `--only spec` run | 83.4 s | 25.5 s | 3.3 |
| `ss_cold` | first `--only spec` run | 103.9 s | 10.9 s, as that run was ending | |
| `ss_cold` | second `--only spec` run, as it was ending | 58.7 s | 24.7 s | |
| `ss_lean_passives` | second `--only spec` run | 75.1 s | | |

The other corners took 46 to 54 s with the `--only spec` run in its last minutes. The longest run, 104 s at `ss_cold`, sets the bench's `minutes` to 6, over three times it. An `sp` run under load takes 24 to 26 s, so the bench stays under 8 of them. At commit 15082fe the old bench (four levels of 60 ns at 1 ps) took 262 s at `tt` and 298 s at `ss_cold` on the same cores, about 24 times a quiet `sp` run. Inside the two `--only spec` runs each `ip3` corner took 37 to 87 s.


## Unpinned run with the block's substrate solve

`.ci/run` on a clean clone of commit 2d1c347, with an empty HOME and all eight cores of the machine while another job held four of them, ended with exit 0 after 1063 s. Building every view took about 280 s, most of it the three block solves of the substrate under the shields tied to LA, which run side by side in one process each and take about 3 minutes and 3.7 GB each. pytest took 422 s (738 passed, 2 expected failures), the LNA's sign-off 274 s, the LVS without the shields 19 s and the primitives 54 s. This run was not pinned to two cores, so it does not replace the table above. On two cores the three solves share two cores, and pytest is over its 5 minutes already.
