# dubiq

dubiq sizes and compiles the programmable current-mirror amplifier (PCMA) of a built-in IDDQ sensor on IHP SG13G2 with the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos. The sensor follows A Built-In I_DDQ Testing Circuit, section 2. This release draws the PCMA from a design file into SPICE, GDS and LEF, writes its gain bench, and signs it off. It also writes the circuit under test and its mode and steering switches as schematics, with the bench that measures their background currents.

## Fresh machine

You need Rust (cargo), make, and the tools of the `chip` machine: ngspice, Magic, Netgen, KLayout and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). The project also needs `signoff`, the sign-off command on the PATH. It is not part of this repository.

The first build fetches the crates that `Cargo.lock` names, at the versions it names, from the package registry crates.io, so it needs the network once. Later builds use the copies that cargo keeps. `make test` needs ngspice and the kit under `$PDK_ROOT` as well, because some tests simulate the netlists that dubiq writes.

| Command | What it does |
| --- | --- |
| `make views` | builds dubiq, writes every view of the demonstrator (`designs/demonstrator.toml`) into `build/`, lists the files it wrote and says how many currents decks it wrote into `build/benches/currents/` |
| `make test` | runs the tool's own tests |

`bash .ci/run` does both, then runs `signoff run signoff/core.toml` and prints the open items in `signoff/pending`.

`make finger-study` runs the finger study outside CI. Its runner `benches/finger/study.sh` alone took 47 minutes with `JOBS=3` on a machine that other simulations shared. It simulates every candidate of `benches/finger/candidates` at the nine corners, and the chosen candidate at the band edges of `DESIGN` and with mismatch samples at tt, ss_cold and ff_hot and at their band edges. It writes the ranges, floors, mismatch spread and per-finger table into `build/finger/`, the leakage of unselected branches into `build/finger/leak.csv`, and the settling of the chosen candidate after injection steps into `build/finger/step.csv`. The PCMA guide, section Finger study, holds its results.

`make currents` runs the currents bench of the circuit under test outside CI, in about 20 minutes on 8 cores, and `make commit-currents` copies its file to `designs/currents/`. `make currents-crossings` runs it once at the crossing corners. `make cut-cost` times one operating point of one half for several gate counts. `make switches` runs the switches bench at the nine corners and the crossings, and `make bias-load` measures what an idle pcma and a stand-in comparator input draw from BIAS. The guide *Circuit under test and switches* holds their results. `make size` runs the sizer on the committed currents and keeps its report in `build/size/report.txt`, and fails when the sizer stops, as it does today on the demonstrator's currents. The guide *Sizer* describes it.

## Sign-off

`signoff run signoff/core.toml` judges the PCMA with DRC, LVS, extraction, LEF and the gain rows at nine corners and 40 mismatch samples. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, with its figure. The limits files `signoff/core.limits.toml` and `signoff/sensor.limits.toml` are copies of the locked specification and are never edited here.

## The tool

`make tool` builds the command as `target/release/dubiq`, which is not on the PATH. The table writes it as `dubiq`, so from the repository root you run `target/release/dubiq states designs/demonstrator.toml`, or `cargo run --release -- states designs/demonstrator.toml`, which builds it first.

| Command | Reads | Writes |
| --- | --- | --- |
| `dubiq states DESIGN` | design file | every state with its gain, used states marked |
| `dubiq corners DESIGN [--band-edges]` | design file | no file, it prints the corners and then the band edges of the test temperatures, one `name process temperature vdd` a line, or the band edges alone |
| `dubiq netlist DESIGN [--out build]` | design file | `build/pcma/pcma.spice`, `build/cut/cut.spice`, `build/switches/switches.spice`, the gain bench `build/benches/gain.sp` and the currents decks of every corner and band edge in `build/benches/currents/` |
| `dubiq tile DESIGN [--rules RULES] [--out build]` | design file, layout rules | `build/pcma/pcma.gds`, `build/pcma/pcma.lef` |
| `dubiq floorplan DESIGN [--rules RULES]` | design file, layout rules | no file, it prints the box, gate share and branch centroids of the pcma that `tile` would draw, and the time it took |
| `dubiq compile DESIGN [--rules RULES] [--out build]` | both | all of the above |
| `dubiq finger POINTS [--out build/finger] [--chosen NAME] [--samples SAMPLES] [--edges EDGE_POINTS]` | the finger study's points, samples and the chosen candidate's points at the band edges | `ranges.csv` and `floors.csv` from the corners of POINTS alone, the per-finger table `NAME.csv` with `--chosen`, the band edges of EDGE_POINTS in that table after its corners with `--edges` (only with `--chosen`), and `mismatch.csv` with `--samples` |
| `dubiq size CURRENTS DESIGN --finger TABLE --tolerance T [--rules RULES] [--most-fingers N] [--most-branch-fingers N] [--out build/size/sized.toml]` | currents, design file, the finger study's per-finger table with its ranges and mismatch, layout rules | the sized design file and its words file `sized.words.csv`, after printing the search's progress, the box from the tiler and the coverage of each corner for both word policies, over the bands and at the corners alone. When no usable design fits the area budget it writes nothing and names the least box |
| `dubiq currents CURRENTS DESIGN` | a currents file and its design file | no file, it prints the currents of each half at VREF for every corner and band edge |

For `netlist`, `tile` and `compile`, `--out` is `build` in the current folder unless you give another folder. Without `--rules`, `tile`, `floorplan` and `compile` take the first `rules/sg13g2.toml` that they find in the folder of the design file or in a folder above it, so you can run them from any folder. When there is none, they stop with an error that names the design file and asks for `--rules`.

A design file that is missing a field, has an unknown or garbled field, or a value out of range is refused with the field's name and line, and nothing is written. So is a design whose branches do not all share the Q4 to Q1 ratio of the first input branch, with the Q3 to Q2 ratio of every output branch equal to it.

## Layout of the repository

| Path | Contents |
| --- | --- |
| `src/` | the dubiq crate |
| `tests/` | cargo tests, `tests/cases/` for inputs written here, `tests/faults/` for the faults that `signoff/core.toml` plants |
| `designs/demonstrator.toml` | the demonstrator design |
| `rules/sg13g2.toml` | layout rules used by the tiler, each cited by its section of the SG13G2 layout rules |
| `benches/` | hand-written ngspice decks and scripts, the finger study in `benches/finger/` |
| `views/` | committed SPICE and LEF views, checked against a fresh build by signoff |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | user guide and design review table |
| `designs/currents/` | the background currents of the demonstrator's circuit under test and the cost table, copied from `make currents` and `make cut-cost` |
| `designs/finger/` | the finger study's ranges, floors, leakage and steps, and the per-finger table and mismatch spread of the chosen finger, copied from `make finger-study` by `make commit-finger` |
| `designs/size/` | the sizer's report on the demonstrator's currents, copied from `make size` by `make commit-size` |
