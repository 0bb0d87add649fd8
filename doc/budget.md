# CI time budget

CI must end within 60 minutes on a machine that may have only two cores. The project's budget gives each step a share, and a step that grows past its share is made faster before more cells are added.

The library today holds `camux_inv_1`, `camux_mux2_1`, `camux_ebufn_2`, `camux_tap_1`, `camux_fill_1` and `camux_fill_2`. The times below come from `CI=true bash .ci/run` in a fresh clone of commit fde3348, once on all eight cores of this machine and once held to two cores by `taskset -c 0,1` (so `nproc` gave 2). Each step is the time that `.ci/run` prints for it.

| step | share | 8 cores | 2 cores |
|---|---|---|---|
| unit tests (`make test`) | 5 min | 177 s | 160 s |
| build (`make all`: drawing, extraction, characterisation, Verilog) | 20 min | 81 s | 179 s |
| block | 5 min | not built yet | not built yet |
| signoff (`signoff run`, with the `mux2_swap` fault) | 25 min | 51 s | 79 s |
| whole `.ci/run` | 60 min | 5.2 min | 7.0 min |

Two parts dominate. The unit tests spend about 130 s in `gen-route-twelve` (2 min 8 s when its netlist was run alone), a folded six-input NAND that the router cannot finish (it is a listed miss, and the generator tries three placements at three widths before it gives up), and about 13 s in the characteriser's own tests. Characterisation at tt and ss runs both corners at once, each with one worker per core, and took 76 s a corner on eight cores and 170 s a corner on two, for 14 ngspice runs a corner.

Drawing is small. Magic runs on one core, and the time that `generate.tcl` prints for each cell, taken from the two-core run, includes the painting, Magic's full DRC and the writing of the views:

| cell | width | time |
|---|---|---|
| `camux_inv_1` | 3 sites | 0.6 s |
| `camux_mux2_1` | 9 sites | 0.3 s |
| `camux_ebufn_2` | 10 sites | 0.4 s |
| `camux_tap_1`, `camux_fill_1`, `camux_fill_2` | 2, 1 and 2 sites | under 0.05 s each |

The first cell also pays for loading Magic's DRC style. The placement and routing alone, run in tclsh on one core (`taskset -c 0`) at commit 529ace1, took 0.03 s for `camux_inv_1`, 0.24 s for `camux_mux2_1` and 0.42 s for `camux_ebufn_2`.

The shares will be spent by the clocked multiplexers' constraint searches, the Monte Carlo rows (50 samples at six corners) and the routed block, and each issue that adds them updates this table.
