# crocus-conveyor

Current-mode analog blocks on the SKY130 process (sky130A), drawn from a Python library of layout
primitives on laygo2 templates and grids. The first block is a CCCII+ current-controlled conveyor for
a single supply of 1.35 to 1.95 V and -40 to 125 C. This release holds the layout technology, the unit
transistors (lvt, native and lvt in an isolated p-well), the guard rings, the three current mirrors,
the common-centroid pair, the MIM capacitor and the guard-ring check, and the conveyor `cccii_p` as a
sized schematic and a layout drawn from the primitives, with its testbenches, hand model,
operating-point table, LEF, Verilog-A model, xschem symbol and datasheet (`docs/datasheet.md`).
The sign-off judges every row at the 45 points on Magic's extraction of the layout with capacitance
only, fingers merged, and every bench but `startup` starts its operating-point search from the
nominal schematic's operating point at the same point (`make seeds`). The specification asks for the
extraction with resistance and capacitance, on which a review run of commit 01bdb73 missed
`stability` (16.2 % at fs, -40 C, 1.35 V, Io = 50 uA), so that item stays open in `signoff/pending`. The stretch row `linear_range` is missed. The design is described in
`docs/design.md` (the extractions in its section Extraction), and the views handed over in
`docs/views.md`.

## Set-up

On a fresh machine two commands do all the work:

```
make signoff    # builds every cell into build/ and runs the sign-off
make test       # the tests
```

`make` makes its own virtual environment in `.venv/` on first use, with the pinned versions of
`pyproject.toml`. It needs `python3` with `venv`, and the PDK under `$PDK_ROOT` (sky130A).

### How long

The `.ci/run` of commit 6b15dd2 on a fresh clone, held to two cores with `taskset -c 2,3` and an
empty `HOME`, took 20 minutes of wall time and 38.7 core-minutes (2,158 s user, 165 s system). The
build of every cell, the extractions and the seeds came first, then the sign-off of `cccii_p` (drc,
lvs and pex 113 s, the spec check 875 s, the faults 242 s) and `make test` (1,090 s) ran side by
side. The same run of commit 5ebafdf, two faults fewer, took 21.5 minutes and 40.8 core-minutes
on cores 0 and 1. Before the seeds, the two-core `.ci/run` of commit e4039f5 took 48 minutes and
93.6 core-minutes, its spec check 2,687 s. `signoff` uses the cores that the process may run on,
so `taskset -c 0,1 make signoff` (or `signoff run signoff/cccii_p.toml -j 2`) runs on fewer; the
tests run one simulation at a time for the most part, and `.ci/run` starts them beside the sign-off.

## Tools

The project needs these tools on `PATH`:

| Tool | Used for |
|---|---|
| `signoff` | the sign-off: DRC (KLayout deck and Magic), LVS (Magic and netgen), extraction, the specification's rows and the faults |
| `magic`, `netgen`, `klayout` | run by `signoff` |
| `openvaf` | compiles the Verilog-A model `veriloga/cccii_p.va` (`make veriloga`) for its test |
| `xschem` | netlists the symbol's testbench in `xschem/` (`tests/test_xschem.py`) |
| `ngspice` | the benches and the device probes |

Only a `signoff` run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is on the list of open items in `signoff/pending`.

The sign-off of `cccii_p` ended in `SIGNOFF PASS` in the `.ci/run` of commit 7afd3ce, on the
extraction with capacitance only and with the row `startup` of the specification as now locked.
That verdict covers the checks that `signoff` makes; the open items of the specification, the
extraction with resistance among them, stand in `signoff/pending`. The later blocks of the specification (`cccii_n`, `dxcccii`, `buffer` and the inductor bench) are not built.
Their rows in `signoff/pending` name designs that the sign-off of `cccii_p` does not judge, `.ci/run`
prints them after the verdict, and no release is cut while the list holds a row. A row under which
something of `cccii_p` fails turns the verdict into `SIGNOFF OPEN`. The lock check compares the
project's copies of the locked files with `../shared/lock` only where `../shared` exists beside the
checkout, and is not applicable in a checkout without it.

## A primitive at a size of its own

One command draws a primitive at the sizes given and writes its GDS, its netlist and its placement
record. `make test` or `make cells` must have made `.venv` first.

```
.venv/bin/python -m crocus.cells --cell mirror_simple --param polarity=n --param w=1 --param l=0.5 --param units=1,2 build/own
```

This writes `build/own/gds/mirror_simple_n_w1_l0p5_u1x2.gds`, its `.place.json` beside it and
`build/own/netlist/mirror_simple_n_w1_l0p5_u1x2.spice`, and prints the cell name. The primitives,
their parameters and the syntax of the values are given in the layout primitives manual (sections
Parameters and cell names, and Top cells). A size that the library cannot draw ends the command with
exit code 1 and a message that names the parameter. Own cells belong in a folder of their own such as
`build/own`, and `make cells` removes only the cells that it built itself.

The cell is checked with a scratch configuration outside `signoff/`, for example `build/own/own.toml`:

```toml
kind = "analog"
kit = "sky130"

[library]
cells = ["mirror_simple_n_w1_l0p5_u1x2"]
layout = "build/own/gds/{cell}.gds"
schematic = "build/own/netlist/{cell}.spice"
```

```
signoff validate build/own/own.toml
signoff run build/own/own.toml --only drc,lvs,pex
.venv/bin/python -m crocus.checks.rings build/own/gds
```

The configuration is named after its file, so its logs go to `build/signoff/own/` and leave those of
`cccii_p` alone. It needs no limits file, but it has no specification rows either, so a run without
`--only` fails on `spec`. With `--only` the last line is `SIGNOFF PARTIAL`, and the `drc`, `lvs` and
`pex` lines give the result. The ring check (layout checks manual, section Ring check) applies to every cell
that holds a transistor.

## A cell drawn from the primitives

`examples/mirror_and_pair.py` draws a cell the way a laygo2 user draws one from the library. The n
cascode mirror `mirror_cascode_n_w1_l0p5_u1x1` is placed at the origin of the placement grid and the
n pair `diff_pair_n_w1_l0p5_u2x2` above it. The wires are drawn on the grid `met2_met1` with
`RoutingGrid.route`, `via` and `pin`. A met2 wire joins the mirror's output to the pair's tail, and
each drain runs up in met2 to a met1 pin above the pair. The other ports are pins on the straps of
the primitives. The GDS is written by the project's writer, and the netlist holds the subcircuits of
both primitives under the top subcircuit `mirror_and_pair`, in which the mirror's output and the
pair's tail form the net `tail`.

```
mkdir -p build/example
.venv/bin/python examples/mirror_and_pair.py build/example
```

This writes `build/example/mirror_and_pair.gds` and `build/example/mirror_and_pair.spice`.

| Port | Layer | Net |
|---|---|---|
| `in`, `vc`, `s` | met1 | input, cascode bias and sources of the mirror |
| `g1`, `g2` | met1 | gates of the pair |
| `d1`, `d2` | met1 | drains of the pair, on the pins above it |
| `b` | met1 | body, on the ring of each primitive |

laygo2 0.6.9 raises an IndexError where `RoutingGrid.route` is given pins, so each pin is first
reduced to a point of the grid with `mn.center` or `mn.bbox`. The pair is placed one row above the
mirror, because their p-tap rings edge to edge would leave the psdm of the two rings 0.22 um apart,
under the 0.38 um of psdm.1.

The cell is checked with a scratch configuration as above (`build/example/example.toml`, with
`cells = ["mirror_and_pair"]`, `layout = "build/example/{cell}.gds"` and
`schematic = "build/example/{cell}.spice"`) and `signoff run build/example/example.toml --only drc,lvs`.
The example writes no placement record, so the ring check does not read it.
`tests/test_example.py` runs the example into a temporary folder and requires both checks to pass.
It also applies `tests/faults/example_open_tail.patch` to a copy of the example, which drops the
route of the tail, and requires LVS to fail on the net `tail`.

## Layout

| Path | Contents |
|---|---|
| `crocus/tech/` | laygo2 technology of sky130A: layer map, rules, placement and routing grids, and the one table of what each polarity takes (device, ring tap, ring rail) |
| `crocus/primitives/` | one primitive a file, each a laygo2 template with its SPICE subcircuit |
| `crocus/export/` | GDS writer on klayout.db, and the LEF writer of the conveyor |
| `crocus/cells.py`, `crocus/group_cells.py` | the top cells that the sign-off checks |
| `crocus/checks/` | the guard-ring check (`make ringcheck`) |
| `examples/` | a cell drawn from the primitives with laygo2's own calls |
| `crocus/cccii/` | the conveyor: sizes and hand headroom (`sizing.py`), schematic, layout (`floorplan.py` the rows, `placement.py` their places, rings and the bus, `capacitors.py`, and `layout.py`, which puts them together and writes the files), operating points, hand model of Rx and Rz, loop gains (`loops.py`), and a runner of the benches outside the sign-off (`bench.py`) |
| `crocus/record.py`, `crocus/files.py` | the placement record that the layout writes and the ring check reads, and the writing of a cell's files together |
| `crocus/spice.py` | ngspice runs on the kit's combined library, one section loaded as plain includes |
| `crocus/extraction.py` | the reduction of Magic's netlists that the sign-off simulates (`make extracted`) |
| `crocus/searches.py` | the count of operating-point searches that stepped or fell back, from a sign-off's logs |
| `benches/` | the eight testbenches of the conveyor, each of which voids its run when the block draws under half of its designed supply current, and `seeded.py`, through which `signoff` runs every bench but `startup` from a seed |
| `signoff/` | sign-off configuration, the locked specification and the open items |
| `scripts/` | device probes, the gm/Id tables (`scripts/device_tables.py`), the layout picture (`scripts/layout_picture.py`), the fit of the Verilog-A model (`scripts/fit_veriloga.py`) and the datasheet (`scripts/datasheet.py`) |
| `lef/` | the LEF abstract of `cccii_p`, written by `crocus/export/lef.py` (`make lef`) and held equal to the build by the sign-off |
| `veriloga/` | Verilog-A model of the conveyor's ports |
| `xschem/` | xschem symbol of `cccii_p`, its testbench and the project's xschemrc |
| `data/device_tables/` | gm/Id tables of the three devices at the five corners and three temperatures, written by `scripts/device_tables.py` |
| `docs/` | primitives, checks, the review table, the conveyor's design and its operating points (`docs/headroom.md`) |
| `tests/` | pytest; `tests/cases/` own inputs, `tests/faults/` the planted faults |

`make cells` writes `build/gds/CELL.gds`, its placement record `build/gds/CELL.place.json` and
`build/netlist/CELL.spice` for every top cell. For the conveyors `cccii_p` and `cccii_p_k2` the
netlist is the schematic, and `build/netlist/CELL.layout.spice` holds the drawn fingers that the ring
check reads. `make extracted` writes Magic's netlists of `cccii_p` with resistance and with
capacitance only into `build/pex/`, each beside its reduction (`cccii_p.rc.spice`,
`cccii_p.c.spice`). GDS, extraction output and logs are never committed.

## The conveyor

| Command | Does |
|---|---|
| `.venv/bin/python -m crocus.cccii.sizing` | hand headroom from the gm/Id tables at the 45 points and Io = 2, 20 and 50 uA, and the supply budget |
| `.venv/bin/python -m crocus.cccii.operating docs/headroom.md` | 225 ngspice operating points of the schematic, written as the table of `docs/headroom.md` |
| `.venv/bin/python -m crocus.cccii.model` | Rx against Io from the tables, and Rx and Rz from the operating point |
| `signoff sim signoff/cccii_p.toml BENCH --schematic --corner tt` | one bench at the points of its rows |
| `.venv/bin/python -m crocus.cccii.loops NETLIST tt 125 1.95 2e-6` | loop gain, unity-gain frequency and margin of each of the seven amplifier loops at one point, on the schematic or an extracted netlist |
| `.venv/bin/python scripts/fit_veriloga.py` | measures the schematic at tt, 27 C, 1.5 V and prints the parameters of the Verilog-A model |
| `.venv/bin/python -m crocus.cccii.compare` | the dc benches and the `step` bench on Magic's netlist with resistance, on its reduction and on two reductions that lump `x` or `vss` |
| `.venv/bin/python scripts/profile_benches.py LABEL=NETLIST ...` | processor time of one run of each bench on each netlist |
| `make seeds` | the operating points of the schematic at every point of the specification, from which the sign-off's benches start their searches (`build/seeds/cccii_p.seeds`) |
| `.venv/bin/python -m crocus.searches build/signoff/cccii_p` | the runs of each bench that stepped gmin or the sources, or took the transient fallback, from a sign-off's logs |
| `make datasheet` | the one-page datasheet `docs/datasheet.md` and its plots, from the whole sign-off run in `build/signoff/cccii_p` |

`.venv/bin/python -m crocus.cccii.schematic FILE` writes the netlist alone, and
`.venv/bin/python -m crocus.cccii.layout FOLDER` draws both conveyors into `FOLDER/gds` and
`FOLDER/netlist`. A conveyor of another z ratio is one command, and any bench runs on it as it is:

```
.venv/bin/python -m crocus.cccii.layout --k 3 build/k3
.venv/bin/python -m crocus.cccii.bench dc --netlist build/k3/netlist/cccii_p_k3.spice --corner ss --temp -40 --vdd 1.35
```

The first writes `cccii_p_k3.gds`, its placement record and its two netlists; the second prints
`alpha` near 3. A k that is not a whole number from 1 ends with exit code 1 and a message that
names k, before any folder is made. The files of each cell are written under temporary names and
moved into place together, so a folder that cannot be written ends with a message that names the
path and leaves no GDS without its netlist and record (`tests/test_generator.py`).
