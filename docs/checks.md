# Layout checks

## Ring check

Every mirror and pair of the library is drawn inside a guard ring of its own, and groups can share
further rings around them. The ring check (`crocus/checks/rings.py`) confirms from the GDS that each
group's own innermost ring is closed, is of the right tap type, and holds all of that group's
diffusion, and that the gates found in that diffusion match the group's devices in the netlist. It
looks only at the ring that the layout generator recorded for the group, so a closed outer ring can
never stand in for a cut inner one.

The check is run on the built cells by

```
make ringcheck
```

which builds the cells if needed and then runs `python -m crocus.checks.rings build/gds`. The target
fails when any group fails or when the check cannot run.

### Inputs

The layout generator writes a placement record `CELL.place.json` beside each `CELL.gds`. The check
reads every record in the folder it is given, the GDS and the netlist that the record names, and
nothing else. Paths in a record are relative to the record's folder.

| Key | Contents |
|---|---|
| `cell` | name of the top cell in the GDS and of the subcircuit in the netlist |
| `gds` | GDS file of the cell, normally `CELL.gds` |
| `netlist` | SPICE netlist holding `.subckt CELL`, normally `../netlist/CELL.spice` |
| `groups` | list of the cell's mirrors and pairs, at least one |

Each group has the following keys. Coordinates are in nm in the frame of the top cell, and boxes are
written `[x0, y0, x1, y1]` with `x0 < x1` and `y0 < y1`.

| Key | Contents |
|---|---|
| `name` | group name, unique in the record |
| `kind` | `mirror` or `pair`, for the reader only |
| `tap` | `ptap` or `ntap` |
| `ring` | outer box of the group's own innermost ring, at the outer tap edge |
| `devices` | instance names of the group's transistors, one for each gate (finger) |
| `diffusion` | boxes that hold the group's device diffusion |

The GDS is read with `klayout.db`, the top cell is flattened, and each layer below is merged before
it is used.

| Layer | GDS | Use |
|---|---|---|
| diff | 65/20 | device diffusion |
| tap | 65/44 | the ring |
| poly | 66/20 | gates |
| nsdm | 93/44 | n-tap implant |
| psdm | 94/20 | p-tap implant |
| nwell | 64/20 | well of an n-tap ring |

In the netlist, the instances of a cell are the lines starting with `X` between `.subckt CELL` and the
next `.ends`, and an instance is named by the first word of its line. Names are compared without
regard to case, as in SPICE.

### Requirements

A group passes when all of the following hold.

1. The ring is the merged tap polygon that lies inside the recorded ring box and touches its edge.
   There must be exactly one such polygon, it must have exactly one hole, and its bounding box must
   equal the recorded box. No tap may reach from inside the box past its edge.
2. All of the ring's tap is covered by the implant of its type (psdm for `ptap`, nsdm for `ntap`), and
   none of it by the other implant. An n-tap ring must lie entirely in nwell, and a p-tap ring must
   not touch nwell.
3. The group's diffusion is every merged diff polygon that interacts with the recorded diffusion
   boxes. It must not be empty, and all of it must lie inside the ring's hole.
4. No tap inside the ring's hole may surround all of the group's diffusion (by bounding box). Such a
   tap is a closed or cut ring nearer to the devices, which means the record names an outer ring.
5. The gates are the polygons of poly AND diff within the recorded diffusion boxes. Their number must
   equal the number of devices in the group.
6. Every device is named once in the group and is an instance of the cell's subcircuit.

Note that a cut of one grid step (5 nm) across any side of the ring leaves a tap polygon without a
hole, so it fails rule 1 whatever rings lie around it.

### Failures

A group fails with every reason that applies to it. A record that cannot be checked fails as a whole,
before any of its groups is looked at. A check that cannot run is a failure and never a pass or a skip.

| Condition | Reported as |
|---|---|
| no tap on the edge of the ring box | `no tap lies along the edge of the ring box ...` |
| tap crossing the edge of the ring box | `tap at ... reaches past the edge of the ring box` |
| ring cut in several places | `the ring is cut into N pieces` |
| ring cut once | `the ring is open (its tap has no hole)` |
| ring tap with more than one hole | `the ring's tap has N holes, not one` |
| ring not filling the recorded box | `the ring spans ..., not the recorded box ...` |
| wrong implant or well on the ring | `part of the ptap ring lies outside psdm`, `nsdm covers part of the ptap ring`, and the like |
| no diffusion in the recorded boxes | `no diffusion lies in the recorded diffusion boxes` |
| diffusion outside the hole | `diffusion at ... lies outside the ring's hole` |
| recorded ring not the innermost | `tap at ... inside the ring surrounds all of the group's diffusion ...` |
| gates and devices differ in number | `found 3 gates for 2 devices` |
| device repeated or not in the netlist | `devices listed twice: ...`, `not instances of the netlist: ...` |
| group entry incomplete or malformed | `the group lacks 'ring'`, `tap '...' is neither ptap nor ntap`, and the like |
| exception while checking a group | `the check crashed (...)` |

| Record condition | Reported as |
|---|---|
| no record in the folder, or no such folder | `no placement record (*.place.json) in ...`, `folder ... not found` |
| record missing | `placement record ... not found` |
| record not JSON, or not an object | `placement record ... is not readable JSON (...)` |
| record without one of its keys | `placement record ... lacks 'gds'` |
| record naming no group | `placement record ... names no group` |
| GDS missing | `GDS ... not found` |
| GDS unreadable (random bytes, truncated) | `GDS ... cannot be read (...)` |
| GDS without any cell | `GDS ... holds no cell` |
| top cell absent or without shapes | `GDS ... has no cell CELL`, `cell CELL in ... holds no shapes` |
| netlist missing, or without the subcircuit | `netlist ... not found`, `netlist ... holds no subcircuit CELL` |
| subcircuit without its end | `subcircuit CELL in ... has no .ends` |

Coordinates in messages are in nm, in the order x0 y0 x1 y1.

### Output

The command prints one line for each group, then a summary line, and exits with status 1 when any
line is a failure and 0 otherwise. A record that fails as a whole gives one line under its cell name.

```
pass probe/good: ptap ring -330 -330 2910 2730 closed, 2 gates for 2 devices
fail probe/bad: the ring is open (its tap has no hole)
ring check failed: 2 groups in 1 record, 1 failed
```

This is the output for the two-group cell `probe` of the tests, whose second ring is cut.

From Python, `check(record_path)` returns the problems of one record as strings of the form
`CELL/GROUP: reason` (or `CELL: reason` for the record as a whole), and an empty list is a pass.
`review(record_path)` returns the same result as one verdict for each group, with the summary
printed for a pass.

### Tests

`tests/test_rings.py` draws every case in code: rings from `ring.draw_nm`, diffusion and poly as
plain rectangles, written with `klayout.db` into a temporary folder beside a hand-written netlist.
It covers a clean group of each tap type, a closed ring nested in another, a gap of one grid step on
a side, a cut inner ring in a closed outer ring (recorded both at the inner and at the outer box),
diffusion one grid step into the tap and one grid step beyond the ring, each tap type recorded as the
other, more and fewer gates than devices, and each record condition above. Two groups in one cell,
one good and one cut, are checked in both orders to confirm that only the cut one fails.
