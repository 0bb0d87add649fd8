# CI time budget

CI must end within 60 minutes on a machine that may have only two cores. The hour is shared out between the steps as below, and a step that grows past its share is made faster before more cells are added.

The library today holds `camux_inv_1`, `camux_mux2_1`, `camux_ebufn_2`, `camux_tap_1`, `camux_fill_1` and `camux_fill_2`. The times below come from `CI=true bash .ci/run` in two fresh clones of commit 21f56bf, run at the same time on this eight-core machine, one held to two cores by `taskset -c 0,1` (so `nproc` gave 2) and the other to the remaining six by `taskset -c 2-7`. Each step is the time that `.ci/run` prints for it.

| step | share | 6 cores | 2 cores |
|---|---|---|---|
| unit tests (`make test`) | 5 min | 183 s | 180 s |
| build (`make all`: drawing, extraction, characterisation, Verilog) | 20 min | 96 s | 202 s |
| block | 5 min | not built yet | not built yet |
| signoff (`signoff run`, with the `mux2_swap` fault) | 25 min | 42 s | 63 s |
| whole `.ci/run` | 60 min | 5.4 min | 7.4 min |

The unit tests are mostly the generator's three listed misses. `gen-route-nand3-folded` alone takes about 150 s, since the generator tries three placements at three widths with twelve choices of pin crossings each before it gives up. The characteriser's own tests take about 15 s. Characterisation at tt and ss runs both corners at once, each with one worker per core, and took 67 s a corner on six cores and 165 s a corner on two, for 14 ngspice runs a corner.

Magic runs on one core. The time that `generate.tcl` prints for each cell in the two-core run includes the placement and routing, the painting, Magic's full DRC and the writing of the views:

| cell | width | time |
|---|---|---|
| `camux_inv_1` | 3 sites | 1.0 s |
| `camux_mux2_1` | 9 sites | 4.6 s |
| `camux_ebufn_2` | 10 sites | 25.3 s |
| `camux_tap_1`, `camux_fill_1`, `camux_fill_2` | 2, 1 and 2 sites | under 0.05 s each |

`camux_ebufn_2` takes longest because its best placement does not route with any of its twelve choices of pin crossings, and the second placement routes at its seventh choice; each failed choice costs up to 30 rounds of the router.

The shares will be spent by the clocked multiplexers' constraint searches, the Monte Carlo rows (50 samples at six corners) and the routed block, and each issue that adds them updates this table.
