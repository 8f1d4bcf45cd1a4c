# zamtranslinear

zamtranslinear is a Python library of Magic layout primitives for weak-inversion translinear circuits on SKY130, together with the analog blocks built from it. The first release holds a one-quadrant translinear divider and a three-input harmonic-mean filter on a 3.3 V supply, each of which must meet a locked specification after extraction, over corners and mismatch.

## Getting started

The main job installs everything, builds every layout, netlist and testbench from source, runs the tests and signs off each block:

```
bash .ci/run
```

It installs the Debian packages it needs, creates `.venv` from `pyproject.toml` and checks that the EDA tools are present. It then runs `make`, `make test` and `signoff run` on every block configuration in `signoff/` (the divider and the harmonic-mean filter), and prints `signoff/pending` and the wall time of each step. The signoff output is kept in `build/signoff-<block>.out`. This is also what CI runs.

To run the tests alone (the first call creates `.venv` from `pyproject.toml`):

```
make test
```

## Tools

Magic, Netgen, ngspice, `signoff` and the SKY130 PDK under `$PDK_ROOT` come with the machine. The project needs them but does not install them, and `.ci/run` stops with a message when one is missing. `signoff` is the project's sign-off tool. A block is signed off only when the last line of its run is `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason, and CI fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Repository

| Path | Holds |
|---|---|
| `zamtranslinear/` | the library: design rules, Tcl writer, primitives, placement patterns, device columns, netlist reader, bench rendering, crossing runs |
| `zamtranslinear/templates/` | Jinja2 testbench templates |
| `cells/` | schematics (`.spice`) and layout recipes (`.py`), one recipe for each Magic cell |
| `checks/` | the guard ring check |
| `signoff/` | block configurations, copies of the locked limits, `pending` |
| `tests/` | pytest, with `cases/` for inputs we write, `fixtures/` for files from elsewhere and `faults/` for fault patches |
| `doc/` | design notes, sizing study, datasheets, design review, release notes |
| `lef/` | LEF abstracts of both blocks, written by `make lef` from the built layouts and compared with a fresh build by signoff |
| `xschem/` | xschem symbols of both blocks, pins in the schematics' port order |
| `build/` | everything built (never committed) |

## Make targets

| Target | Does |
|---|---|
| `make` | builds every schematic check, layout (`build/mag`, `build/gds`), LEF abstract (`build/lef`) and testbench from source |
| `make lef` | writes the LEF abstract of each block from its GDS into `build/lef`; copy them to `lef/` after a layout change |
| `make test` | builds the layouts, runs the ring check on them, then pytest on the library, placement patterns, netlist reader, benches, measurements and the ring check |
| `make ringcheck` | the guard-ring check on both built layouts (`ringcheck-divider`, `ringcheck-hmean` for one) |
| `make signoff` | runs `signoff run` on each block configuration |
| `make datasheet` | after `make signoff`, writes `doc/translinear_divider_datasheet.md` and the transfer plot from that run and a transfer bench at tt |
| `make datasheet-hmean` | the same for the filter, `doc/harmonic_mean3_datasheet.md` |
