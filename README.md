# nevsize

nevsize sizes weak-inversion analog blocks on the SKY130 PDK from gm/ID tables
and closed-form models, and it holds the blocks that it sizes for in-pixel
prefiltering in a duty-cycled image sensor. median3, a three-input analog
median filter, is built as schematics sized by nevsize, and its median cell is
laid out. defect_cmp, a continuous-time defect comparator, is built as a
schematic sized by nevsize and has no layout yet.

## Commands

On a fresh machine, from the repository root:

| command      | what it does |
|--------------|--------------|
| `make all`   | creates the Python environment in `.venv`, installs nevsize, sizes median3 and defect_cmp for `spec/default.toml` (report in `build/size/report.md`) and builds their views (numeric netlists in `build/netlist`, layout in `build/gds`) |
| `make check` | builds every netlist, bench deck and layout from source, sizes both blocks again into `build/params`, runs the tests, the prediction check on the cases of `tests/cases/ci.list` and the sign-off, and prints `signoff/pending` |

CI runs `.ci/run`, which installs the system packages and calls `make check`.
`make cases-full` runs the prediction check on every case of `tests/cases`,
about half an hour on two cores, and writes `build/check/report.md`; it is
run outside CI, and its report is kept in `doc/results/check.md`.

## nevsize

The sizing tool is the `nevsize` command in `.venv/bin`. Its subcommands are
listed below, in the order of the flow.

| command            | what it does |
|--------------------|--------------|
| `nevsize tables`   | ngspice sweeps of both g5v0d10v5 devices into `tables/*.npz` (committed) |
| `nevsize fit`      | slope factor, I0 and Pelgrom coefficients into `tables/fit.toml` (committed) |
| `nevsize resistor` | ngspice runs of the kit's poly resistor into `tables/res_xhigh_po_0p35.toml` (committed) |
| `nevsize plot`     | gm/ID and slope-factor plots in `build/plots` |
| `nevsize size`     | sizes median3 and defect_cmp from `spec/default.toml` or a given specification, writes `design/params/median3.spice`, `design/params/defect_cmp.spice` and `build/size/report.md`, and exits with status 3 when a binding limit is missed |
| `nevsize predict`  | predicted gm, static, tie and tracking error, slew, settling, start-up, mismatch and overshoot of median3, or with `--block defect_cmp` the comparator's supply, delay, offset and trip error |
| `nevsize check`    | sizes every case of `tests/cases`, simulates it in ngspice and compares the predictions |
| `nevsize netlist`  | numeric netlists from the xschem output, for LVS and simulation |
| `nevsize params`   | the Tcl copy of a parameter file for the layout scripts |

## Tools

The flow needs the tools below on PATH and `PDK_ROOT` naming the folder that
holds `sky130A`. `make tools` stops with the name of the first one missing.

| tool      | use |
|-----------|-----|
| ngspice   | simulation of the benches |
| xschem    | schematics, symbols and testbench decks |
| Magic     | layout from Tcl scripts with the PDK's device generators, extraction |
| netgen    | LVS, called by the sign-off |
| KLayout   | DRC, called by the sign-off |
| signoff   | the project's sign-off command |

`signoff` is installed and tested on this machine and is the project's
sign-off. `make check` runs `signoff run signoff/prefilter.toml` whole on what
it has just built. Only its last line `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`,
which CI prints, and no release is cut while that list holds a row.

## Repository

| path             | contents |
|------------------|----------|
| src/nevsize      | the sizing tool |
| design           | xschem schematics and symbols, device sizes in `design/params` |
| benches          | xschem testbenches and the decks netlisted from them |
| layout           | Magic Tcl layout scripts |
| signoff          | sign-off configuration, the locked limits copy and the pending list |
| tests            | pytest tests, own inputs in `tests/cases`, files from elsewhere in `tests/fixtures` |
| doc              | nevsize Sizer (method and use of the tool), hand sizing of the first median3 point, defect_cmp (ports and circuit), design review, and in `doc/results` the generated reports of the prediction check and of the default sizing |

The limits in `signoff/prefilter.limits.toml` are a copy of the locked
specification, refreshed with `make lock` outside CI and never edited here.
