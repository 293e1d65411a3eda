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
