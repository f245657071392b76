# alrow

alrow is a near-threshold standard-cell library for the SKY130 process, built to run from a 0.5 V harvested supply in a wake-up timer and sensor front end. Every cell is drawn by the project's own Rust geometry core, which writes GDS and LEF directly, and the library is judged by the `signoff` command.

## Design

| item | value |
|---|---|
| supply | VPWR = 0.5 V, VGND = 0 V |
| devices | sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__pfet_01v8 |
| row | alrow12: 4.08 um high, 12 met1 tracks of 0.34 um |
| site | SITE alrow12, CLASS CORE, SIZE 0.46 BY 4.08, SYMMETRY Y |
| rails | met1, 0.48 um wide on each cell edge, over li1 stitched by mcon |
| pins | li1, on a track crossing with room for an mcon |
| wells | nwell, nsdm/psdm edge and top of the lvtn strip at y = 1.95 um in every cell |
| corners | tt_025C_0v50, ss_n40C_0v50, ff_085C_0v50, and the skew corners sf_n40C_0v50 and fs_n40C_0v50 |

The cells, each with its function, width and a datasheet page generated from its views, are listed in doc/cells/index.rst. A cell is named in two places: the table of cells in crates/cells/src/lib.rs, which `alrow draw`, `alrow char` and `alrow list` read, and the [library] list of signoff/alrow.toml.

Every cell has GDS, a Magic .mag, LEF, a CDL schematic and a Verilog model. The combinational, tie and flop cells also have Liberty at tt_025C_0v50, ss_n40C_0v50 and ff_085C_0v50 (lib/), characterised by `alrow char` on the netlists that `signoff extract` writes. The flop's Liberty holds CK to Q, setup, hold and pulse-width tables, its pins' energy and the leakage of every state (doc/datasheet.rst, Flop timing).

Row cells have no taps of their own. OpenROAD's tapcell places alrow__tap_1 with `-distance 14.54`, which keeps every diffusion within the 15 um of the latch-up rules. The template is described in doc/template.rst, the library and its cells in doc/datasheet.rst, the sizing studies in doc/studies, the project's record of the plan's design review in doc/design_review.rst and the CI step times in doc/ci_budget.rst. Everything that is not built or not met yet is listed, with its reason, in signoff/pending.

## Build and test

On a fresh machine of the project's kind (SKY130 under `$PDK_ROOT`, Rust, ngspice, Magic, Netgen and KLayout):

```sh
scripts/install.sh && make        # install what is missing, then draw, extract and characterise every cell
make test                         # unit tests, the .mag read-back, then signoff run on the fresh build
```

scripts/env.sh, which install.sh, make and .ci/run read, sets PDK_ROOT=/opt/pdk, RUSTUP_HOME=/root/.rustup and /root/.cargo/bin on PATH where these are missing and the folders exist. Other machines must set PDK_ROOT and put cargo on PATH first.

`make` draws every cell into build/gds, build/mag and build/lef, writes the extracted netlists to build/extracted, and characterises them into build/lib and build/verilog. Each step is a file target, so make re-runs only the steps whose inputs are newer than their outputs, and `make test` after `make` reuses the build. `make views` stops before characterisation. A failed `alrow draw` or `alrow char` leaves the earlier views and Liberty files as they were. `alrow char` with some of the cells writes its Liberty and models to build/subset instead of build/lib and build/verilog, so a library file always holds every described cell, and `alrow char --help` lists the cells and corners. `make lef` and `make lib` copy the fresh LEF, Liberty and Verilog models over the committed ones, which signoff compares with the build in every run. CI runs `.ci/run`, which calls `make test` and prints signoff/pending. It keeps cargo's downloads in .cargo-home inside the clone unless CARGO_HOME is set.

## Views

| view | written by | checked by |
|---|---|---|
| GDS | `alrow draw` | signoff drc, abutment, lvs, pex, original |
| .mag | `alrow draw`, with Magic's sky130A device and contact types derived from the drawing | `make readback`: Magic loads it and writes GDS, which must equal ours on nwell, diff, tap, poly, licon1, li1, mcon and met1, and on the implants over diffusion and tap and lvtn over the gates |
| LEF | `alrow draw`, committed in lef/ | signoff lef, rebuilt |
| datasheet pages | `make doc` (scripts/datasheet.py), committed in doc/cells/ | tests/test_datasheet.py against a fresh run |
| Liberty | `alrow char`, committed in lib/ | signoff liberty, arcs, rebuilt |
| Verilog | hand-written in cells/, specify lines from `alrow char` | signoff logic, liberty, rebuilt |

Magic grows nsdm, psdm and lvtn back from its own device types when it writes GDS, so the read-back compares those layers only where they decide a device.

## Sign-off

The project needs the `signoff` command on PATH. `signoff run signoff/alrow.toml` judges every view: DRC, abutment, LVS, extraction, LEF, originality against the kit's cells, logic, Liberty, arcs, the specification rows and the committed views against the rebuilt ones. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which is not a sign-off.

signoff/alrow.limits.toml holds the specification's limits and corners. It is a locked copy and must not be edited here.
