# CI time budget

CI must end within 60 minutes on a machine that may have only two cores. The plan gives each step a share, and a step that grows past its share is made faster before more cells are added.

The library today holds `camux_inv_1`, `camux_tap_1`, `camux_fill_1` and `camux_fill_2`. The times below were measured at commit 07b7e00 in a fresh clone, once on all eight cores of this machine and once with the run held to two cores by `taskset -c 0,1` (so `nproc` gave 2). Each step was run alone with `make -s TARGET`, `make -s test` and `signoff run signoff/camux.toml`, and the whole of `bash .ci/run` was timed too.

| step | share | 8 cores | 2 cores |
|---|---|---|---|
| drawing (`make cells`) | 5 min | 0.7 s | 0.7 s |
| extraction (`make extract`) | with drawing | 0.9 s | 0.8 s |
| characterisation (`make liberty verilog`) | 15 min | 1.8 s | 2.8 s |
| block | 5 min | not built yet | not built yet |
| signoff (`signoff run`) | 25 min | 5.7 s | 14 s |
| unit tests (`make test`) | 5 min | 2.6 s | 3 s |
| whole `.ci/run` | 60 min | 12 s | 20 s |

These numbers are small because only four cells exist and no spec bench runs yet. The shares will be spent by the clocked multiplexers' constraint searches, the Monte Carlo rows (50 samples at six corners) and the routed block, and each issue that adds them updates this table.
