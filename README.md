# HELVA

HELVA is a Rust kit for checking sky130_fd_sc_hd timing against transistor-level ngspice runs and for tracing each disagreement back to device threshold voltage. It extracts Vth, the slope factor n and the specific current IS of the kit's devices by the gm/ID methods of the reference papers. It extracts six cells from the kit's layout with Magic, fits a logical-effort model to every arc of them, and reports how much of the change of the process time constant tau between corners the devices' Vth and specific current explain. It measures NLDM tables of the cells directly in ngspice and writes them as Liberty, which sign-off judges against fresh ngspice runs and the kit's own tables. It times 8 to 12 stage paths with ngspice, with OpenSTA on its own and on the kit's Liberty, and with the effort model, and holds its own library to 10% of ngspice on every path case, each stage of a group of several side states tied to the state that its written table holds.

Every figure comes from HELVA's own ngspice runs. Decks are rendered from the templates in `decks/`, run by ngspice in batch mode, and read back only through their measures. Results are cached under `build/cache/`, keyed by the SHA-256 of the deck text, which carries a fingerprint of every model file that the deck loads.

## Tools

| Tool | Used for |
|---|---|
| Rust (cargo, edition 2024) | building HELVA |
| ngspice 45 | every simulation, in ngspice's default compatibility mode (the run folder's .spiceinit sets only num_threads=1, not the kit's ngbehavior=hsa, under which inv_2's falling effort prediction at ff fails its hold-out bound) |
| sky130A in `$PDK_ROOT` | device models (`libs.tech/combined/sky130.lib.spice`) |
| `signoff` | the project's sign-off |
| Magic 8.3 and netgen 1.5 | extracting the cells from the kit's layout, and checking each written netlist against the kit's schematic |
| OpenSTA 3.1 (`sta`) | reading every Liberty file that HELVA writes, which must give no message, and timing the path cases with their SPEF |
| Yosys 0.69 | mapping a design onto each written library and proving the netlist equal to it (`helva map`) |

HELVA uses the crates clap, nalgebra, nom, rayon, sha2, serde, serde_json, toml, anyhow, indicatif, lambert_w and libc (for the CPU time of each ngspice run), all served by crates.io.

## Commands

On a fresh machine, `make` runs every stage for the six cells at tt, ss and ff, and `make test` is what CI runs. The other targets run one stage, and each prints its figures as `name = value`.

| Target | Runs | Writes |
|---|---|---|
| `make` | `probe`, `acm`, `extract`, `effort`, `tau`, `lib` and `paths` below | all that they write |
| `make probe` | the threshold probe at tt, ss and ff | `build/probe/CORNER.csv` |
| `make acm` | the ACM solver of the first reference paper | `build/acm/tables.csv`, `build/acm/differences.md` |
| `make extract` | Magic on the six cells, each written netlist checked by netgen against the kit's schematic | `build/extracted/CELL.spice` (C) and `CELL.rc.spice` (RC) |
| `make effort` | the fanout sweeps and the effort fit of every arc | `build/effort/CORNER.csv` |
| `make tau` | the explanation of tau at ss and ff from the probe's Vth, n and IS | `build/tau/tau.csv` |
| `make lib` | `helva nldm` at every corner, then `make liberty` | `build/nldm/CORNER/CELL.csv` |
| `make liberty` | `helva lib` on the tables in `build/nldm` | `build/lib/CORNER/` for the signed corners (tt), `build/paths/lib/CORNER/` for the others |
| `make paths` | `make lib`, the effort table of the path cases' cells, and `helva paths` on the cases under `tests/cases/paths` at tt, ss and ff | `build/effort/CORNER.csv`, `build/paths/CASE.spef`, `build/paths/CORNER.csv` |
| `make unseen` | the unseen-point gate on the tables of every corner | nothing; it prints each corner's worst point |
| `make corner-study` | the Liberty of ss and ff, mapping and sign-off's liberty and reference checks on them (not CI) | `build/report/CORNER/` |
| `make test` | CI: `make paths SAMPLE=ci`, `cargo test`, `signoff run signoff/helva.toml -D sample=ci`, `make unseen SAMPLE=ci` | `build/signoff/helva-ci/` |
| `make signoff` | the six cells: `make paths`, `cargo test` with the tests that need the six cells' tables, `signoff run signoff/helva.toml` | `build/signoff/helva-full/`, `doc/results/signoff.txt` |

`target/release/helva COMMAND --help` gives each command's options. `--corner` and `--cell` narrow a run, and `--jobs N` sets the number of parallel ngspice runs. The user guide in `doc/` describes each stage, its method, its checks and its results: `threshold.rst`, `acm.rst`, `extraction.rst`, `effort.rst`, `tau.rst`, `nldm.rst` (tables, the unseen-point gate and Liberty), `mapping.rst` and `paths.rst` (path correlation), with the design review in `design_review.rst`.

## Sign-off

`signoff run signoff/helva.toml` is the project's sign-off, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the one list of what is not met or not built yet, which CI prints. The limits stand in the locked `signoff/helva.limits.toml`, which the project keeps equal to the locked copy, and `signoff lock` compares the two. `.ci/run` installs what it uses and calls `make test`.

The configuration has two variants, chosen by its `sample` variable, and each variant's file (`signoff/sample.full.toml`, `signoff/sample.ci.toml`) names the cells of its library, the cells that the unseen-point bench judges, the cells of the rise and fall fault's command and the path cases.

| Variant | Run by | Tables | Effort benches | Path cases |
|---|---|---|---|---|
| `full` | `make signoff` | the six cells at tt, ss and ff | the six cells | all eight |
| `ci` | `make test` (`SAMPLE=ci`, `-D sample=ci`) | inv_2 and nand3_1 at tt, ss and ff; xnor2_1, nor2_4 and a21oi_2 at tt alone | inv_2, nand3_1 and xnor2_1 | ci_a and ci_b |

CI's signed library thus holds five cells, and mux2i_1 is judged by `make signoff`, which keeps its printed report in `doc/results/signoff.txt` under a line that names the commit. CI must end within 60 minutes on two cores of the slower machine of this kind. The closing note of each change that adds simulation gives its timed CI run.
