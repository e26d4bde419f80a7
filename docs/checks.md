# Layout checks

## Ring check

Every transistor of the library is drawn inside a guard ring of its own, together with the other
transistors of its group (a unit, a mirror or a pair), and groups can share further rings around them.
The ring check (`crocus/checks/rings.py`) confirms from the GDS that each group's own innermost ring is
closed, is of the tap type that the group's devices need, carries its contacts and metal on every side,
holds all of that group's diffusion and nothing else, and that the gates found in that diffusion match
the group's devices in the netlist. It looks only at the ring that the layout generator recorded for
the group, so a closed outer ring can never stand in for a cut inner one. Every transistor of a cell's
subcircuit must belong to exactly one group, and every GDS that holds a gate must have a record.

The check is run on the built cells by

```
make ringcheck
```

which builds the cells if needed and then runs `python -m crocus.checks.rings build/gds`. The target
fails when any group fails or when the check cannot run.

### Inputs

The layout generator writes a placement record `CELL.place.json` beside each `CELL.gds` of a top cell,
the unit transistors and ring cells included. The check reads every record in the folder it is given,
the GDS and the netlist that the record names, and every other GDS of the folder to find cells
without a record. Paths in a record are relative to the record's folder.

| Key | Contents |
|---|---|
| `cell` | name of the top cell in the GDS and of the subcircuit in the netlist |
| `gds` | GDS file of the cell, normally `CELL.gds` |
| `netlist` | SPICE netlist holding `.subckt CELL`, normally `../netlist/CELL.spice` |
| `groups` | list of the cell's units, mirrors and pairs, at least one |

Each group has the following keys, and no other: a key that a record does not hold fails the group.
The record is one type, `crocus.record.Record` with its groups `crocus.record.Group`, which every
writer of a cell uses and the ring check reads. Coordinates are in nm in the frame of the top cell, and boxes are
written `[x0, y0, x1, y1]` with `x0 < x1` and `y0 < y1`.

| Key | Contents |
|---|---|
| `name` | group name, unique in the record |
| `role` | what the group is in its cell: `unit`, `load`, `mirror`, `pair` or `row`; another value fails |
| `tap` | `ptap` or `ntap` |
| `ring` | outer box of the group's own innermost ring, at the outer tap edge |
| `devices` | instance names of the group's transistors, one for each gate (finger) |
| `diffusion` | boxes that hold the group's device diffusion |

A unit cell has one group, named `unit`, around the transistor in its ring. The ring cells name their
least unit `load`. The group of an isolated unit is recorded at its p-tap ring, which lies inside the
n-tap ring of the isolation.

The GDS is read with `klayout.db`, the top cell is flattened, and each layer below is merged before
it is used.

| Layer | GDS | Use |
|---|---|---|
| diff | 65/20 | device diffusion |
| tap | 65/44 | the ring |
| poly | 66/20 | gates |
| nsdm | 93/44 | n-tap implant |
| psdm | 94/20 | p-tap implant |
| nwell | 64/20 | well of an n-tap ring and of pfet diffusion |
| licon | 66/44 | contacts of the ring's tap |
| li1 | 67/20 | local interconnect of the ring |
| mcon | 67/44 | contacts from li1 to met1 |
| met1 | 68/20 | metal of the ring |

In the netlist, the instances of a cell are the lines starting with `X` between `.subckt CELL` and the
next `.ends`, after continuation lines (`+`) are joined to the line above. An instance is named by the
first word of its line, and its model is the last word before the first parameter (`KEY=VALUE`). An
instance is a transistor when its model is a kit device `sky130_fd_pr__nfet_...` or
`sky130_fd_pr__pfet_...`. Names are compared without regard to case, as in SPICE.

The device type of a diffusion polygon is read from the layout. It is nfet when the polygon lies wholly
in nsdm and clear of nwell, and pfet when it lies wholly in psdm and wholly in nwell. An nfet belongs in
a `ptap` ring and a pfet in an `ntap` ring.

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
4. No tap may lie inside the ring's hole. A tap there that surrounds all of the group's diffusion (by
   bounding box) is a closed or cut ring nearer to the devices, which means the record names an outer
   ring.
5. No diff polygon other than the group's diffusion may overlap the ring's hole.
6. Every polygon of the group's diffusion is of one device type, and all of them are of the type that
   the recorded tap needs.
7. Each of the four sides of the ring carries its wiring. A side is the part of the ring's tap beside
   one edge of the hole, over the length of that edge, so the corners belong to no side. On each side
   there must be at least one licon wholly on the tap and wholly under li1, li1 and met1 must each run
   unbroken over the whole length of the side, and at least one mcon must lie wholly under li1 and met1.
8. The gates are the polygons of poly AND diff within the recorded diffusion boxes. Their number must
   equal the number of devices in the group.
9. Every device is named once in the group, is an instance of the cell's subcircuit, is a transistor,
   and is not of the other device type in the netlist.

A record passes when each of its groups passes and every transistor of the cell's subcircuit is named in
exactly one group. A folder passes when each record passes and every GDS in it that holds a gate (poly
AND diff in any top cell) is named by a record.

Note that a cut of one grid step (5 nm) across any side of the ring leaves a tap polygon without a
hole, so it fails rule 1 whatever rings lie around it. In `mirror_afc`, the mirror, cascode and load
groups each lie in an inner ring of their own within the outer ring, so each group is checked at its
inner ring and the other groups' diffusion never lies in its hole.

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
| any other tap in the hole | `tap at ... lies inside the ring` |
| foreign diffusion in the hole | `diffusion at ... inside the ring is not the group's` |
| diffusion of neither type | `diffusion at ... is neither nfet (...) nor pfet (...)` |
| device type against the tap | `nfet gates lie in an ntap ring`, `pfet gates lie in a ptap ring` |
| both types in one group | `the group's diffusion holds both nfet and pfet devices` |
| wiring missing on a side | `the ring lacks licon on the tap under li1 along its left side`, and likewise `unbroken li1`, `mcon between li1 and met1` and `unbroken met1`, naming every side that lacks it |
| gates and devices differ in number | `found 3 gates for 2 devices` |
| device repeated or not in the netlist | `devices listed twice: ...`, `not instances of the netlist: ...` |
| device not a transistor | `not transistors in the netlist: ...` |
| netlist model of the other type | `pfet in the netlist but in a ptap ring: ...` |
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
| transistor of the netlist in no group | `transistors of the netlist in no group: ...` |
| transistor in several groups | `transistors in more than one group: ...` |
| GDS with gates and no record | `GDS CELL.gds holds transistor gates but no placement record names it ...` |
| unreadable GDS with no record | `GDS CELL.gds cannot be read (...), and no placement record names it` |

The two transistor conditions fail the record under its cell name after its groups have been checked.
A GDS without a record is reported under its file name without `.gds`.

Coordinates in messages are in nm, in the order x0 y0 x1 y1.

### Output

The command prints one line for each group, then a summary line, and exits with status 1 when any
line is a failure and 0 otherwise. A record that fails as a whole, a record whose transistors are not
each in one group, and a GDS without a record give one line under the cell name.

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

### Limits

The check confirms the rules above and nothing more. These points are left to DRC, LVS or review:

- The number and spacing of contacts along a side are not checked. One licon and one mcon on a side
  pass, and the corners of the ring are not looked at.
- The ring's connection to its body net is not checked. LVS compares it with the netlist.
- Diffusion that overlaps the recorded diffusion boxes counts as the group's own, so a stray diffusion
  inside those boxes is found only where it changes the device type or the number of gates.
- Poly outside the recorded diffusion boxes is not looked at, and the device flavour (lvt, native,
  thick oxide) is not compared with the model in the netlist.
- Only the transistors on the X lines of the cell's own subcircuit are counted. Devices inside
  instances of other subcircuits, and M lines, are not.
- The sides of a ring are taken from the bounding boxes of its tap and its hole, as for the rectangular
  rings that the library draws.
- Only the files ending in `.gds` directly in the folder are searched for cells without a record, and a
  GDS without any gate needs no record.

### Tests

`tests/test_rings.py` draws every case in code: rings from `ring.draw_nm`, diffusion in its implant and
poly as plain rectangles, written with `klayout.db` into a temporary folder beside a netlist written for
the case. It covers a clean group of each tap type, a closed ring nested in another, a gap of one grid
step on a side, a cut inner ring in a closed outer ring (recorded both at the inner and at the outer
box), diffusion one grid step into the tap and one grid step beyond the ring, each tap type recorded as
the other, more and fewer gates than devices, and each record condition above. Two groups in one cell,
one good and one cut, are checked in both orders to confirm that only the cut one fails.

`tests/test_ring_cases.py` builds the library's cells into a temporary folder and changes copies of
them with `klayout.db`, in their records or in their netlists.

| Case | Expected |
|---|---|
| every library cell, units and ring cells included | a record for each GDS, and the folder passes |
| unit, ring and isolated cells | the record names the innermost ring, and the cell passes |
| n mirror's ring turned into an n-tap ring (implant, nwell and record) | `nfet gates lie in an ntap ring` |
| p mirror's ring turned into a p-tap ring | `pfet gates lie in a ptap ring` |
| tap flipped in the record alone, each way | the device type message besides the implant messages |
| nwell reaching one grid step into nfet diffusion, or only touching it | fails, or passes |
| licon, li1, mcon and met1 removed from the ring, together and each alone | the message of each |
| all licon of one side removed, or all but one | fails, or passes |
| li1 or met1 cut by one grid step at the end of a side, or in the corner just beyond it | fails, or passes |
| pfet diffusion in psdm and nwell inside an n mirror's ring | `inside the ring is not the group's` |
| stray diffusion on the inner edge of the hole, or one grid step outside the ring | fails, or passes |
| stray tap inside the ring | `lies inside the ring` |
| a device moved from one group into another | in no group, and in more than one group |
| a device dropped from its group | in no group |
| an nfet added to the netlist, on one line or continued on the next | in no group |
| a resistor added to the netlist | passes |
| one device's model changed to a pfet | `pfet in the netlist but in a ptap ring` |
| a unit's record deleted beside a recorded mirror | the unit's GDS fails |
| a GDS without poly, or with one gate of one grid step, and no record | passes, or fails |
| a garbled GDS without a record | `cannot be read` |
