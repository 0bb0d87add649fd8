# camuxgen

camuxgen draws the `camux` standard-cell library for IHP SG13G2. Its first purpose is the read port of a register file: wide dynamic multiplexers (a static-switching pulse domino multiplexer and its footless domino peer) with tri-state drivers beside them. The generator runs inside Magic with the kit's tech file, takes each cell from a hand-written transistor netlist in `cells/`, reads every width, spacing and enclosure from the kit's Magic DRC tech, KLayout rule table and technology LEF, and the device ranges from its PCell parameters, and writes the layout, GDS and LEF. Each cell is then extracted, characterised with our own ngspice runs, and signed off.

Today the library holds `camux_inv_1`, `camux_mux2_1`, `camux_ebufn_2`, `camux_tap_1`, `camux_fill_1` and `camux_fill_2` on the eight-track `camux8t` template (see `doc/template.rst`). How the generator places and routes a cell is described in `doc/generator.rst`, and `doc/kit_comparison.md` sets each cell beside the kit's. Every row cell is also placed and routed in `readport`, a small read-port block built with OpenROAD flow scripts on our own platform folder (`doc/readport.rst`). The SSPD multiplexer `camux_sspdmux8_1` exists so far as a sized schematic, which signoff simulates in its specification rows (`doc/cells/camux_sspdmux8_1.rst`); it is not drawn yet. Everything not built yet is listed in `signoff/pending`.

## Use

```
make          # draw, extract and characterise every cell, then place and route the readport block, into build/
make test     # unit tests and the block's gate-level test; the last line reads "N passed, N failed"
make platform # the flow platform folder build/platform, after every cell and both Liberty files it is made from
make block    # the readport block in build/block (6_final.odb, 6_final.gds, 6_final.v)
make signoff  # signoff run signoff/camux.toml on what make built, and abutment without the fill cells
make views    # copy the built LEF, Liberty and Verilog over lef/, lib/ and verilog/
make compare  # doc/kit_comparison.md from the committed Liberty and the kit's
make cell-camux_mux2_1   # draw and extract one cell alone
make clean    # remove build/
```

`PDK_ROOT` defaults to `/opt/pdk`, where the kit is `ihp-sg13g2`, and `FLOW_HOME` to `/opt/orfs/flow`. `make test` builds the block first if it is missing, since one of its suites simulates the routed netlist.

On two cores `make` takes about 6 minutes, `make test` about 5 and `make signoff` about 8, most of it the Monte Carlo runs of the SSPD schematic. Those figures are from a CI run of commit 6821ccc held to two cores (see the CI time budget). `JOBS` sets the cores that the heavy steps use, and defaults to what `nproc` prints. The characteriser starts that many ngspice runs at a time and the flow gets it as `NUM_CORES`, so `make JOBS=2` keeps to about two cores. make's own `-j` does not limit them, and under `-j` the two corners are characterised side by side, each with `JOBS` runs.

A generator error is printed as one line. Its traceback is kept in `build/generate.log`, or in `build/generate-CELL.log` for a one-cell build. One build folder takes one generator run at a time, and a second `make cells` or `make cell-NAME` is refused while the first holds `build/generate.lock`. `make block` first checks that `FLOW_HOME` holds the flow scripts and that OpenROAD, Yosys and KLayout are on `PATH`, and the previous `6_final` files stay in `build/block` until a new flow run has made all three.

### Tests

`make test` runs every suite in `tests/` one at a time, and `tclsh tests/all.tcl make.test` runs one of them. Each suite's log, with every case's result, goes to `build/tests/SUITE.out`. The runner prints one line for each suite with tcltest's own counts, then the listed misses and the failures, and last the totals. `tests/misses.txt` lists the cases that fail today and stay in, each with its reason. tcltest counts a listed miss as failed, so a suite's line can show "Failed 3" while the last line, which leaves listed misses out, reads "0 failed". A listed miss that passes is printed with a request to remove it from the list.

## Set-up

The machine comes with every tool the build uses, and the kit lies under `PDK_ROOT`. `.ci/run` installs only the Debian packages `tcl`, `tcllib`, `make`, `patch` and `util-linux` (for `flock`) where they are missing, and stops with the tool's name if any other tool is not on `PATH` or the Python that `PYTHON_EXE` names (`python3` where it is unset) has no `klayout` module. On a fresh machine of another kind, these must be installed first:

| tool | used for |
|---|---|
| Magic 8.3 with the kit's `ihp-sg13g2.magicrc` | drawing, GDS, extraction |
| Netgen | LVS, through signoff |
| ngspice 45 with the kit's PSP models | characterisation and benches |
| KLayout with the kit's DRC deck | DRC, through signoff |
| a Python with KLayout's `klayout` module, named by `PYTHON_EXE` | the test that reads each cell's pSD from its GDS |
| OpenROAD and its flow scripts (`FLOW_HOME`), OpenSTA | the read-port block and Liberty reading |
| Yosys, Icarus Verilog | Liberty reading, gate-level tests and the Verilog model tests |
| tclsh 8.6 with tcllib | the generator's rule reader, the characteriser and the tests |
| IHP SG13G2 under `PDK_ROOT` (`ihp-sg13g2`) | rules, models and the kit's cells for comparison |
| `signoff` | extraction and sign-off of the library |

`make` already needs `signoff`, because each cell is extracted with `signoff extract`. `signoff` is the project's sign-off command (`signoff help`). CI runs `signoff run signoff/camux.toml` whole on what it has just built, then signoff's `abutment` alone on `signoff/camux_nofill.toml`, and `make signoff` does the same after a build. `signoff run` exits 0 on SIGNOFF OPEN, which means only that everything that failed is listed in `signoff/pending`, and on SIGNOFF PARTIAL, with which the abutment run ends because it runs one check. Only a last line of SIGNOFF PASS means the library is signed off.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | each cell's schematic, which is never derived from the layout, and `library.tcl` with kinds, pins and functions |
| `common/` | file, option and cell-list readers shared by the tools |
| `tech/` | `rules.tcl` (the rule reader) and `template.tcl` (the template numbers) |
| `gen/` | the generator |
| `char/` | characteriser, Liberty and Verilog writers |
| `study/` | the comparison with the kit's cells, `sizing.tcl` (the two sizing steps of the SSPD cell, K and then M1) and `bench.tcl`, which runs our benches outside signoff |
| `benches/` | ngspice decks that signoff runs for the specification rows: `mux` (the four DYN1 cases and the S1 case, judged by `mux.tcl`), `nodes` (C(DYN1) and C(DYN2) by charge) and `ung` (unity noise gain) |
| `blocks/platform/` | the flow platform's own files and `assemble.tcl`, which makes `build/platform` from them, the kit's technology LEF and KLayout files, and our views |
| `blocks/readport/` | the readport block: cell netlist, SDC, flow configuration, gate-level testbench and its runner |
| `lef/`, `lib/`, `verilog/` | committed views, compared with freshly built ones by signoff |
| `signoff/` | `camux.toml`, the locked `camux.limits.toml`, `pending`, and `camux_nofill.toml`, the library without its fill cells, whose abutment CI also runs |
| `tests/` | tcltest suites, `psd_edges.py` (the pSD edge check that `psd.test` runs on each GDS), `power_grid.tcl` (the routed block's straps and taps, which `platform.test` reads through OpenROAD), `cases/` (inputs we wrote), `fixtures/` (files from elsewhere), `faults/` (planted patches), and `misses.txt`, the failing cases that stay in |
| `doc/` | template, generator, characterisation, the readport block, the clocked multiplexers and `cells/` (one page a cell), design review, budget and the kit comparison |
