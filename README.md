# HELVA

HELVA is a Rust kit for checking sky130_fd_sc_hd timing against transistor-level ngspice runs and for tracing each disagreement back to device threshold voltage. It extracts Vth, the slope factor n and the specific current IS of the kit's devices by the gm/ID methods of the reference papers. It extracts six cells from the kit's layout with Magic, fits a logical-effort model to every arc of them, and reports how much of the change of the process time constant tau between corners the devices' Vth and specific current explain. It measures NLDM tables of the cells directly in ngspice and writes them as Liberty, which sign-off judges against fresh ngspice runs and the kit's own tables. Later stages time paths with OpenSTA, the effort model and ngspice.

Every figure comes from HELVA's own ngspice runs. Decks are rendered from the templates in `decks/`, run by ngspice in batch mode, and read back only through their measures. Results are cached under `build/cache/`, keyed by the SHA-256 of the deck text, which carries a fingerprint of every model file that the deck loads.

## Tools

| Tool | Used for |
|---|---|
| Rust (cargo, edition 2024) | building HELVA |
| ngspice 45 | every simulation |
| sky130A in `$PDK_ROOT` | device models (`libs.tech/combined/sky130.lib.spice`) |
| `signoff` | the project's sign-off |
| Magic 8.3 and netgen 1.5 | extracting the cells from the kit's layout, and checking each written netlist against the kit's schematic |
| OpenSTA 3.1 (`sta`) | reading every Liberty file that HELVA writes, which must give no message; path timing once that stage lands |
| Yosys 0.69 | mapping a design onto each written library and proving the netlist equal to it (`helva map`) |

HELVA uses the crates clap, nalgebra, nom, rayon, sha2, serde, serde_json, toml, anyhow, indicatif, lambert_w and libc (for the CPU time of each ngspice run), all served by crates.io.

## Commands

```
make               # build HELVA, run the threshold probe at tt, ss and ff, run the ACM solver, extract the six cells, fit the effort model, explain tau, measure the NLDM tables and write the Liberty
make lib           # measure the NLDM tables at tt, ss and ff, write the Liberty of the signed corners and, for the path stage, of the others
make liberty       # write the Liberty again from the tables in build/nldm
make unseen        # judge the tables of every corner at the unseen-point lattice and print each corner's worst point
make corner-study  # write the Liberty of each corner left out, map alu4 onto it and run sign-off's liberty and reference checks on it (not CI)
make test          # CI: make lib SAMPLE=ci, cargo test, signoff run signoff/helva.toml -D sample=ci, then make unseen SAMPLE=ci
make signoff       # the six cells: make lib, cargo test, signoff run signoff/helva.toml, and its report in doc/results/signoff.txt
```

`make` writes `build/probe/CORNER.csv` and `build/acm/`, and prints each figure as `name = value`. `make extract` runs `helva extract --check`, which writes `build/extracted/CELL.spice` (capacitance only) and `CELL.rc.spice` for the six cells and compares each with the kit's schematic. `make effort` runs `helva effort` at the three corners, which sweeps every arc of the six extracted cells over fanouts 1 to 6 and 8, fits logical effort g, parasitic delay p and tau, and writes `build/effort/CORNER.csv` with the error of each fit at the fanouts that it left out. `make tau` runs `helva tau`, which predicts the ratio of tau at ss and ff to tau at tt from the probe's Vth, n and IS of nfet_01v8 and pfet_01v8_hvt at minimum length and from their on-current, and writes `build/tau/tau.csv` with the measured ratio and the error of each prediction. `make lib` runs `helva nldm` at the three corners for the six cells, which measures the cell_rise, cell_fall, rise_transition and fall_transition tables of every timing group and the pin capacitances, refines each grid where interpolation misses between its points, and writes `build/nldm/CORNER/CELL.csv`. It then runs `make liberty`, that is `helva lib`, which writes each cell as a complete one-cell library, `build/lib/CORNER/cells/CELL.lib`, and joins them under one header into `build/lib/CORNER/helva_CORNER.lib`, for the corners that sign-off is given (`[liberty] corners` in `kit/sky130hd.toml`, now tt alone). It writes the corners left out for their kit median, ss and ff, the same way under `build/paths/lib/CORNER/`, which the path stage reads. OpenSTA must read every file with no message, and every joined library must read back as the tables of `build/nldm/CORNER/` (`check_tables` in `src/liberty/read.rs`), which also refuses a library left from an earlier run. A timing group that covers several side states holds the greatest value over them at every point. `helva nldm` also simulates every group at a fixed lattice of 16 points off its final grid, and `helva unseen` (`make unseen`) judges each corner's tables there against those direct runs, within 5% or 2 ps, whether or not the corner is written as Liberty; sign-off runs it as its `unseen` bench with a spec row per corner. A timing group listed in `signoff/pending` as a refinement miss (`helva-nldm`) or a lattice miss (`helva-unseen`) is left out. `lib/samples/inv_2_tt.lib` is a copy of inv_2's Liberty at tt as `helva lib` writes it, which sign-off's rebuilt check compares with the one just built. `make corner-study` writes the corners left out, ss and ff, under `build/report/CORNER/`, maps alu4 onto them, runs sign-off's liberty and reference checks on them with `signoff/corner_study.toml`, and then `helva study` holds the medians that `signoff/pending` quotes for them within 1% of that run's; sign-off fails on the kit median, which is what the study measures, so CI does not run it. `helva map` maps `tests/cases/map/alu4.v` onto the joined library of every signed corner with Yosys and ABC, and proves the netlist equal to the design with each cell taken as the library's function and as the kit's Verilog model (`doc/mapping.rst`). `make acm` runs the ACM solver of the first reference paper alone, which holds the probe's criteria to an exact threshold and lists its differences from the paper's tables. You can run one corner with `target/release/helva probe --corner tt`, and `--jobs N` sets the number of parallel ngspice runs. The user guide in `doc/` describes the method and its results.

## Sign-off

`signoff run signoff/helva.toml` is the project's sign-off, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the one list of what is not met or not built yet, which CI prints. `.ci/run` installs what it uses and calls `make test`.

The configuration has two variants, chosen by its `sample` variable. The default, `full`, judges the six cells with every effort bench, and `make signoff` runs it after measuring the six cells at every corner, and keeps its printed report in `doc/results/signoff.txt` under a line that names the commit. CI runs `make test`, whose sample (`SAMPLE=ci` in the Makefile, `-D sample=ci` for sign-off) measures inv_2, nand3_1 and xnor2_1 at every corner and nor2_4, a21oi_2 and mux2i_1 at the signed corner alone (`helva nldm --signed-cell`), and leaves out the effort benches of nor2_4, a21oi_2 and mux2i_1 (`signoff/sample.full.toml`). Each variant's file also gives the unseen-point bench the cells that its sample measures at each corner. The signed library that sign-off judges thus holds the six cells in CI too. The six cells at three corners took a CI run on two cores past 25 minutes while it was still measuring tables, and a CI run with the six at tt and every effort bench took 53 min 30 s on two cores of the slower kind of machine.
