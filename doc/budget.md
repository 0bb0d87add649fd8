# CI time budget

CI must end within 60 minutes on a machine that may have only two cores. The hour is shared out between the steps as below, and a step that grows past its share is made faster before more cells are added.

The library today holds `camux_inv_1`, `camux_mux2_1`, `camux_ebufn_2`, `camux_tap_1`, `camux_fill_1` and `camux_fill_2`, and the readport block places and routes them. The times below come from `CI=true bash .ci/run` in two fresh clones of commit 7c63edd, run at the same time on this eight-core machine, one held to two cores by `taskset -c 0,1` (so `nproc` gave 2) and the other to six by `taskset -c 2-7`. Each step is the time that `.ci/run` prints for it. The build now runs before the unit tests, because one suite simulates the routed block.

| step | share | 6 cores | 2 cores | 2 cores, 03246fe | 2 cores, 6821ccc |
|---|---|---|---|---|---|
| build of the library (`make all` up to the Verilog models) | 20 min | 222 s | 553 s | 346 s | 361 s, with the block |
| build of the block (platform and flow, inside `make all`) | 5 min | 70 s | 60 s | 59 s | in the line above |
| unit tests (`make test`) | 5 min | 260 s | 261 s | 164 s | 287 s |
| signoff (`signoff run`, with the `mux2_swap` fault and the routed block) | 25 min | 47 s | 97 s | 71 s | 482 s |
| sum of the steps | 60 min | 10.0 min | 16.2 min | 10.7 min | 19.1 min |

The last column is one run of `CI=true taskset -c 0,1 bash .ci/run` in a fresh clone of commit 03246fe, which adds the pSD test of every cell's GDS (14 cases) and the OpenSTA and energy checks of `camux_ebufn_2` against ngspice (20 cases). Other work ran on the remaining six cores at the same time. The block's share is taken from the file times of the platform's `config.mk` and `6_final.gds`, and the library's is the rest of the build step. The unit tests were 100 s faster than at 7c63edd, but the suites were not timed one by one, so we do not know which of them gained.

The block's time runs from the platform's `config.mk` to `6_final.gds` in `build/`. The flow's steps take 26 to 28 s of it, most of that in detailed routing (8 s), global routing (4 s) and the GDS merge (4 s). Detailed routing ends with no violation after three or four rounds. It is not faster on six cores, since every step is small. signoff's `routed` check, KLayout's DRC with the full deck and LVS of the block, took 15 s on six cores and 45 s on two, inside the signoff step.

The unit tests run one suite at a time and are close to their share. Most of their time goes to the generator's three listed misses, and `gen-route-nand3-folded` alone takes about 150 s, since the generator tries three placements at three widths with twelve choices of pin crossings each before it gives up. The characteriser's own tests take about 36 s.

Characterisation at tt and ss runs both corners at once, each with one worker per core, for 14 ngspice runs a corner. In the CI runs of commit 01245c5 it took 449 s (tt) and 443 s (ss) on two cores and about 230 s on four. The simulator settings set its cost: at `reltol=1e-4`, `trtol=0.005` and steps of at most 10 ps, a corner took 186 s (tt) and 166 s (ss) on two workers of an otherwise quiet machine, against 89 s and 84 s at signoff's settings (`reltol=1e-3`, `trtol=0.15`, steps up to 20 ps), which were up to 5% off a converged run. The convergence check itself (`tclsh study/convergence.tcl run`, about 75 minutes on two workers) is not part of CI.

Magic runs on one core. The time that `generate.tcl` printed for each cell in the two-core run of commit 01245c5 includes the placement and routing, the painting, Magic's full DRC and the writing of the views:

| cell | width | time |
|---|---|---|
| `camux_inv_1` | 3 sites | 0.9 s |
| `camux_mux2_1` | 9 sites | 4.4 s |
| `camux_ebufn_2` | 10 sites | 27.4 s |
| `camux_tap_1`, `camux_fill_1`, `camux_fill_2` | 2, 1 and 2 sites | under 0.05 s each |

`camux_ebufn_2` takes longest because its best placement does not route with any of its twelve choices of pin crossings, and the second placement routes at its seventh choice. Each failed choice costs up to 30 rounds of the router.

The rest of each share is held for the clocked multiplexers' constraint searches and the Monte Carlo rows (50 samples at six corners).

## SSPD schematic rows

Signoff now simulates the schematic of `camux_sspdmux8_1` in its specification rows. The `mux` bench runs 10 ns of the cell at 1 GHz, and the `sspd_cases` row runs it 300 times (50 samples at each of six corners), plus one run a corner without mismatch. Each run takes about 3 s of one core. `signoff sim signoff/camux.toml mux --schematic` took 8.5 minutes under `taskset -c 0,1` (so `nproc` gave 2) with the committed sizing, while other simulations ran on the other six cores, and 2.3 minutes on eight cores. The `nodes` and `ung` benches add about 4 s a corner. The whole `signoff run signoff/camux.toml` took 2.9 minutes on eight cores, against 47 s before these rows.

The last column of the table above is one run of `CI=true taskset -c 0,1 bash .ci/run` in a fresh clone of commit 6821ccc, with the machine otherwise quiet. The signoff step took 482 s, of which the specification rows took 465 s, almost all of it the 306 runs of `mux`. The unit tests passed 516 cases with six listed misses.

`study/sizing.tcl` runs three benches a step (tt, sf_hot and sf_cold) and took 22 s to 38 s for 6 to 11 steps on eight workers. The new suites took, on their own: `mux.test` 35 s on two workers (it also runs the bench on three planted copies at six corners), `ung.test` 22 s, `sizing.test` 21 s and `nodes.test` 3 s.
