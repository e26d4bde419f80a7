# crocus-conveyor

Current-mode analog blocks on the SKY130 process (sky130A), drawn from a Python library of layout
primitives on laygo2 templates and grids. The first block is a CCCII+ current-controlled conveyor for
a single supply of 1.35 to 1.95 V and -40 to 125 C. This release holds the layout technology, the unit
transistors (lvt, native and lvt in an isolated p-well), the guard rings, the three current mirrors,
the common-centroid pair and the guard-ring check. The conveyor and its benches are still open (see
`signoff/pending`).

## Set-up

On a fresh machine two commands do all the work:

```
make signoff    # builds every cell into build/ and runs the sign-off
make test       # the tests
```

`make` makes its own virtual environment in `.venv/` on first use, with the pinned versions of
`pyproject.toml`. It needs `python3` with `venv`, and the PDK under `$PDK_ROOT` (sky130A).

## Tools

The project needs these tools on `PATH`:

| Tool | Used for |
|---|---|
| `signoff` | the sign-off: DRC (KLayout deck and Magic), LVS (Magic and netgen), extraction, the specification's rows and the faults |
| `magic`, `netgen`, `klayout` | run by `signoff` |
| `ngspice` | the benches and the device probes |

Only a `signoff` run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is on the list of open items in `signoff/pending`.

## Layout

| Path | Contents |
|---|---|
| `crocus/tech/` | laygo2 technology of sky130A: layer map, rules, placement and routing grids |
| `crocus/primitives/` | one primitive a file, each a laygo2 template with its SPICE subcircuit |
| `crocus/export/` | GDS writer on klayout.db |
| `crocus/cells.py`, `crocus/group_cells.py` | the top cells that the sign-off checks |
| `crocus/checks/` | the guard-ring check (`make ringcheck`) |
| `signoff/` | sign-off configuration, the locked specification and the open items |
| `scripts/` | device probes and the gm/Id tables (`scripts/device_tables.py`) |
| `data/device_tables/` | gm/Id tables of the three devices at the five corners and three temperatures, written by `scripts/device_tables.py` |
| `docs/` | primitives, checks and the review table |
| `tests/` | pytest |

`make cells` writes `build/gds/CELL.gds` and `build/netlist/CELL.spice` for every top cell. GDS,
extraction output and logs are never committed.
