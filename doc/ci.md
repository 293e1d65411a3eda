# CI times

Each step of `.ci/run` against its budget on two cores in the plan's CI table. A step that has not been timed
on two cores says so.

| step | budget on two cores | time on two cores | run |
|---|---|---|---|
| primitives: DRC, LVS and extraction of every case (the pair's benches and `skewed_pair` are not built yet) | 5 min | 51 s wall, 87 s user and 6 s system CPU | `taskset -c 0,1 signoff run signoff/primitives.toml` at commit 4da1b58, 26 cells |

The primitives' run reported its DRC at 50 s, its LVS at 44 s and its extraction at 44 s of its own time, which
overlap in the 51 s of the whole run.

The other steps of `.ci/run` (install and build, pytest, the LNA's sign-off, the LVS without the shields) have
not been timed on two cores here; the plan puts the whole run with the LNA on its schematic at 569 s. The whole
run is timed pinned to two cores once the LNA is extracted.
