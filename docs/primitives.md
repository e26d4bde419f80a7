# Layout primitives

Every primitive is a laygo2 `UserDefinedTemplate`. Its generator draws the shapes of one device or
ring as laygo2 rectangles and pins in a virtual instance, and the same parameters give its SPICE
subcircuit, so that layout and schematic cannot drift apart. Sizes are given in um and drawn in whole
nm. The parameters are a dict, and every input that the library cannot draw raises `LayoutError` (a
`ValueError`) whose message names the parameter by its key, gives its value and states what is
allowed. This covers a key that the primitive does not take, a missing key, a size that is not an int or
float (text, booleans, NaN), a size off the 5 nm manufacturing grid or outside a device's limits, and a
device or kit that the library does not draw. The nested keys of a dict parameter are named with a dot
(`amplifier.w`).

## Technology

`crocus/tech/` holds the layer map, the rules and the grids of sky130A. Each rule is stated once in
`crocus/tech/rules.py` with the name of the rule and the place in the kit that states it: the KLayout
deck `sky130A_mr.drc`, a DRC rule of the Magic tech file `sky130A.tech`, or a layer of that file's GDS
output (implant, LVTN and NPC enclosures). `tests/test_tech.py` reads every value back from the kit.

| Grid | Direction | Pitch (um) | Wire width (um) | Derived from |
|---|---|---|---|---|
| li1 | vertical | 0.34 | 0.17 | li.1 plus li.3 |
| met1 | horizontal | 0.40 | 0.26 | via.1a with via.4a on both sides, plus m1.2 |
| met2 | vertical | 0.42 | 0.28 | via2.1a with via2.4 on both sides, plus m2.2 |
| met3 | horizontal | 0.63 | 0.33 | via2.1a with m3.4 on both sides, plus m3.2 |
| placement | both | 0.43 x 0.40 | | contacted poly pitch at L = 0.15 um (poly.1a, licon.11 twice, licon.1) by the met1 pitch |

The met1 width is set by the landing of a via1, which is wider than that of an mcon, so that a via can
be dropped on any met1 track without reaching the next one. The routing grids are laygo2
`RoutingGrid`s named `li1_met1`, `met2_met1` and `met2_met3`, each with its via. Every primitive
snaps its boundary (prBoundary, 235/4) out to the placement grid and has its origin at the lower left
corner of that boundary, so that the bounding box that laygo2 places by is the drawn one. Two
primitives in p-tap rings stacked edge to edge do not abut cleanly, because the boundary lies only 110 nm beyond the psdm of each ring at top and bottom, so the two
implants end 0.22 um apart where psdm.1 asks 0.38 um. Such primitives must be placed one row apart
(`examples/mirror_and_pair.py` does), and `tests/test_example.py` keeps the abutted case as a
listed miss.

### Pins on tracks

Every pin of a top cell is centred on a track of its layer's routing grid and is exactly as wide as
the wire of that grid, so that a route on the same grids lands on it without a jog. The tracks are
counted from the origin of the cell, and because the placement grid steps by whole met1 pitches
along y, a met1 pin stays on a track wherever its cell is placed. A met3 pin stays on a track where
the cell is placed at a multiple of 25.2 um along y, the least common multiple of the placement and
met3 pitches. The pins of each layer are judged on one grid, and met1 lies on the same tracks in
`li1_met1` and `met2_met1`.

| Pin layer | Grid | Direction |
|---|---|---|
| li1 | `li1_met1` | vertical |
| met1 | `met2_met1` | horizontal |
| met2 | `met2_met1` | vertical |
| met3 | `met2_met3` | horizontal |

`tests/test_pins_on_tracks.py` builds every top cell of `make cells` and reads each pin back from the
GDS. A pin 5 nm off its track or 5 nm too wide or narrow fails, as does a pin without its label, a
label without a pin and a GDS that cannot be read. The one known exception is a pair whose finger
width is not a multiple of 10 nm (see diff_pair), which the library's top cells do not hold.

### Wires inside a primitive and between primitives

The pins are bound to the routing grids, and so are the wires between the primitives of the
conveyor: `crocus/cccii/layout.py` draws its met2 bus, the met1 runs from each row's strap to the bus
and the met3 pins with `RoutingGrid.route`, `via` and `pin` on the grids `met2_met1` and
`met2_met3` of `crocus/tech`, counted from the lower left corner of the cell. The bus is laid on
the met2 tracks of that frame: the rings are widened past the bus, which sets the cell's left edge,
and the bus is laid again until its tracks and the edge agree (three lays in all on both conveyors). Each
net's bus wire runs between the met1 tracks at or past its end landings, so that its ends lie on
grid points too; a net whose landings lie off the met1 tracks (a met3 wire) is reached by the
wire's reach past them. `tests/test_bus_on_grids.py` checks every met2 rectangle of the conveyor on
its track and every via and via2 on a grid point, and fails on one moved by 5 nm.

The wires inside a primitive are rectangles drawn by its generator, not routes of
`RoutingGrid.route`, because they end at contact columns and ring sides, whose places follow the
gate pitch of each row and the placement grid rather than the met2 tracks. These wires are:

- the met1 straps of a row, which lie on met1 tracks but run from the first to the last contact
  column of their net; the routed run from the bus ends on the first met2 track over the strap,
- the met2 jumpers of a group, which stand a met2 pitch apart counted from the left end of the
  straps, and so miss the met2 tracks,
- the met3 wires from the bus to the plates of the conveyor's capacitors, and the via3 and met4
  onto each top plate, which end on the plates, whose places follow the rows beside them,
- the tap, li1 and met1 of a ring, a closed loop whose vertical sides run met1 across its direction,
- the met1 strap from an inner ring to its outer ring, at the middle of the right side,
- the poly bars and the li1 of the contacts, which belong to the devices,
- the upper tracks of a pair at a finger width that is not a multiple of 10 nm, which keep the
  mirror exact.

## Shapes and the GDS writer

laygo2 draws every shape of a primitive and of the conveyor's layout: diffusion, taps, poly,
contacts, implants, LVTN, wells, deep n-well, li1, met1 to met4, capm and the pins. laygo2 writes GDS only through gdspy, so `crocus/export/gds.py` writes a laygo2
design through `klayout.db` instead. The writer flattens the virtual instances into one top cell,
merges each drawing layer, draws each pin of the top-level design on the drawing and pin purposes of
its metal and puts its label on the label purpose. Only the labels are objects that laygo2 does not
hold: the writer makes them from the pin names. No shape is drawn in `klayout.db` directly.

A wire from `RoutingGrid.route` is a rectangle from track to track with the extensions of its grid,
half the wire width past each end. The writer draws every rectangle with its extensions, as laygo2's
own writer does, so that a routed wire keeps its full length. Pins are drawn as they are.

## nfet_lvt and pfet_lvt

`crocus/primitives/nfet_lvt.py` and `crocus/primitives/pfet_lvt.py` draw one multi-finger
transistor (`sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8_lvt`) as a row of one segment
(see Rows, mirrors and the pair), so that units and matched groups are drawn by the same code. The gates run vertically
and the source and drain columns alternate between them. The sources are strapped in met1 below the
diffusion, the drains above it, and the gates are joined by a poly bar with its contacts above the
drain strap. The three straps lie on met1 tracks counted from the device origin. The pfet carries its
own n-well around the diffusion, which merges with the well of its ring.

| Parameter | Meaning | Limits |
|---|---|---|
| `w` | total width in um | each finger 0.42 um or more, on the 5 nm grid, at most 100 um in all |
| `l` | gate length in um | nfet 0.15 to 8 um, pfet 0.35 to 8 um, on the 5 nm grid |
| `nf` | fingers | 1 to 64, dividing `w` into equal fingers on the grid |
| `kit` | process kit | `sky130` only |

| Pin | Layer | Net |
|---|---|---|
| `d` | met1 | drain strap |
| `g` | met1 | gate strap |
| `s` | met1 | source strap |
| `b` | met1 | body, on the ring of the top cell |

The subcircuit holds one instance a finger with the finger width as W, because Magic extracts the
fingers as separate devices and LVS merges them in parallel.

### Isolated p-well

With `isolated` set to `True`, the nfet unit brings its own body. The device sits in a p-tap ring, as
in its top cell, and a deep n-well (64/18) lies under both. An n-well ring covers the edge of the deep
n-well, reaching 0.4 um outside it and 1.03 um inside it (nwell.5a and nwell.6), so that the p-well
within is cut off from the substrate. The hole of the n-well ring clears the p-tap ring by 0.13 um
(diff/tap.11), and by more along y where the n-tap ring is moved out onto the met1 tracks (see
ring_ptap and ring_ntap). An n-tap ring in that n-well, contacted to met1, biases the n-well and the
deep n-well.
The cell name ends in `_iso`, and the subcircuit has the ports `d g s b vdd`. Every device has its
body on `b`, and no device is connected to `vdd`.

| Parameter | Meaning | Limits |
|---|---|---|
| `isolated` | isolated p-well with its own rings | `True` or `False`, nfet_lvt only (other units refuse `True`) |

| Pin | Layer | Net |
|---|---|---|
| `d`, `g`, `s` | met1 | straps, as above |
| `b` | met1 | p-well, bottom side of the p-tap ring |
| `vdd` | met1 | n-well and deep n-well, bottom side of the n-tap ring |

## nfet_native

`crocus/primitives/nfet_native.py` draws the native transistor `sky130_fd_pr__nfet_03v3_nvt` with the
generator of the nfet, so its gates, straps and pins lie as described above. Magic takes a gate for
native where diffusion and poly lie in NSDM, LVTN, thick oxide (HVI, 75/20) and LVID (81/60), and the
unit draws exactly these. HVI encloses the diffusion by 0.18 um. The kit states the HVI enclosure of
thick-oxide diffusion (diff/tap.22) and the HVI spacing to thin-oxide diffusion (diff/tap.23) only as
their sum of 0.36 um, so the HVI edge is drawn halfway, and the p-tap ring of the top cell stays thin
oxide. LVID encloses the gates by 0.1 um, as in Magic's GDS output. The implant of thick-oxide
n-diffusion (HVNTM, 125/20) encloses the diffusion by 0.185 um, as Magic draws it, and is at least
0.7 um wide (hvntm.1).

| Parameter | Meaning | Limits |
|---|---|---|
| `w` | total width in um | each finger of a width that the kit models at `l` (table below), at most 100 um in all |
| `l` | gate length in um | 0.5, 0.6 or 0.8 um (table below) |
| `nf` | fingers | 1 to 64, dividing `w` into equal fingers on the grid |
| `kit` | process kit | `sky130` only |

The pins are those of the nfet, with the body on the ring of the top cell.

The kit's discrete model of this device (`libs.ref`, used through `libs.tech/ngspice`) is binned at
single sizes of a finger, each bin reaching 5 nm either side of its size, and ngspice stops with "could
not find a valid modelname" at any other size, although DRC and LVS accept it. The continuous model of
`libs.tech/combined` covers every finger from 0.42 to 101 um at 0.5 to 0.908 um. The unit draws only the
sizes that both models hold, the centres of the discrete bins, so that a drawn device simulates with
either. `MODELLED` in `crocus/primitives/devices.py` holds these sizes, and `tests/test_bad_inputs.py`
reads them back from the kit's bins. Any other size is refused with the modelled finger widths at its
length in the message. A length outside 0.5 to 0.908 um is refused before the grid and the table are
checked, so that the message names that range.

| L (um) | Finger widths with a model (um) |
|---|---|
| 0.5 | 0.42, 0.7, 1, 4, 10 |
| 0.6 | 0.42, 0.7, 1 |
| 0.8 | 0.42 |

The same sizes hold for the native cascodes of the cascode mirrors.

## ring_ptap and ring_ntap

`crocus/primitives/ring_ptap.py` and `crocus/primitives/ring_ntap.py` draw a closed ring of tap,
licon, li1 and met1 whose inner tap edge is a given box. The p-tap ring sits in PSDM on the substrate.
The n-tap ring sits in NSDM inside an n-well that covers the ring and all of its inside. The tap is
0.33 um wide, so that a licon with the li1 enclosure of li.5 fits across it, and li1 and met1 run on its
centre line. The contacts of the side rows stop short of those of the corner rows by the contact
spacing.

| Parameter | Meaning | Limits |
|---|---|---|
| `width`, `height` | inner box in um | 1 um or more, multiples of the placement grid |
| `kit` | process kit | `sky130` only |

The one pin `b` is on the bottom side of the met1 ring.

The met1 centre line of each side lies 0.165 um outside the inner box, half the tap width. A ring
that a generator draws around a device clears the device by its clearance, and its inner box is
then rounded out, along x to the placement grid and along y until the met1 centre lines of the
bottom and top sides lie on met1 tracks. The bottom edge of the box is thus 0.165 um above a track
and the top edge 0.165 um below one. `ring.inner_box` rounds the box, and `ring.wall_box` gives the
inner box of the n-tap ring of an isolated p-well in the same way, which the conveyor also uses.

The ring primitive takes its inner box from `width` and `height` as given. It is drawn 0.165 um above
the origin before the boundary is snapped, so that the bottom side with the pin lies on a met1 track.
The top side then lies 0.07 um below a track, because `height` is a multiple of the placement grid.

## cap_mim

`crocus/primitives/cap_mim.py` draws the kit's MIM capacitor `sky130_fd_pr__cap_mim_m3_1`. The top
plate is one capm rectangle of exactly `w` across and `l` high. It lies on a met3 bottom plate that
encloses it by the 0.14 um of capm.3 on three sides and runs out to the right as a landing for `bot`.
The landing is one met3 track wide and begins 1.34 um from the capm, which is what Magic asks between a
capm and any met3 other than its own plate (capm.11). The KLayout deck asks only 0.5 um there, and a
via2 only 0.14 um (capm.8), so a via2 or a met3 wire may join the bottom plate anywhere on the landing.
An array of via3 fills the capm 0.14 um inside its edges (capm.4), and a met4 plate covers the array
by 0.065 um (m4.3).

| Parameter | Meaning | Limits |
|---|---|---|
| `w` | capm width in um, along x | 1 um or more (capm.1), on the 5 nm grid |
| `l` | capm length in um, along y | as `w` |
| `kit` | process kit | `sky130` only |

| Pin | Layer | Net |
|---|---|---|
| `top` | met4 | top plate, the whole met4 plate |
| `bot` | met3 | bottom plate, the landing at the right |

The cell is named `cap_mim_w10_l10` for `w` = `l` = 10 um, and its subcircuit is

```
.subckt cap_mim_w10_l10 top bot
XC0 top bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
```

The boundary is kept 0.6 um (half of capm.2b) outside the met3 before it is rounded out to the
placement grid. Capacitors placed side by side, mirrored or stacked therefore keep their bottom plates
1.2 um apart and every capm 1.34 um from the other plate. `CAP.cell(params)` gives the top cell, which
holds the capacitor alone because it has no body terminal.

Magic takes the device where capm lies on met3. It reads via3 on capm as MIM cap contacts, which join
the capm to the met4 plate, and gives the capm's extent along x as W and along y as L. W and L of the
extracted device are therefore exactly `w` and `l`, and LVS matches it with the subcircuit. With
parasitics Magic also counts the met4 plate over the met3, its area and its fringe, as a capacitance
from `top` to `bot` (8.9 fF at 10 x 10 um, 2.4 fF at 5 x 5 um), although the capm lies between the
two and the model's plate capacitance already covers that area. The extracted netlist thus overstates
the capacitance by 4 to 5 %.

## Rows, mirrors and the pair

The matched primitives are drawn from rows (`crocus/primitives/row.py`). A row is a line of gate
fingers of one device type, length and finger width on shared diffusion, split into segments where
neighbouring fingers have no column net in common. Each contact column carries one net, strapped in
met1 on a track of its own, below the diffusion for the sources and above it for the drains. One gate
net is joined by a poly bar above the top tracks, and a second one by a bar below the bottom tracks.
A net that lands on more than one track, in one row or across stacked rows, is joined by a met2 jumper
at the left of the rows, one jumper further left for each net. A group can name the jumpers that come
nearest to the rows, and a rail whose jumper runs the whole height of its two neighbours, so that it
screens them from each other.

A device is built from units of two fingers around a shared drain, so the sources are shared between
neighbouring units. The units of a mirror are laid out in common centroid. Half of each device's units
are interleaved evenly, and this half is followed by its mirror image, with the one device of odd count
in the middle. Where both counts are odd, one unit of the input device is split into two single
fingers, one at each end of the row with its drain column outwards, and the rest are laid out as
above. The row is then symmetric about its centre, and the gate centroids of the devices coincide
exactly at every ratio. For example, a ratio of 2 to 2 gives the units MIN MOUT MOUT MIN, and 1 to 3
gives one finger of MIN, three units of MOUT and one finger of MIN. A dummy finger stands at each end
of the row with both sides on the net of the end column (the source, or the input drain where the ends
are split).

Every row sits inside a guard ring of its own that clears it by 0.3 um, and a cell of several rows of
one type has an outer ring around those rings that clears them by 0.7 um, so that the implants of the
rings stay 0.38 um apart. Each inner ring is strapped to the outer ring in met1 at the middle of its
right side, where nothing else runs, so that every ring reaches the pin `b` in metal and not only
through the substrate or the well. Each generator writes a placement record beside its GDS
(`build/gds/CELL.place.json`), which names each group with its devices, its diffusion and its own
innermost ring for the ring check (see the checks manual).

The mirrors and the pair take these parameters.

| Parameter | Meaning | Limits |
|---|---|---|
| `polarity` | `n` (nfet_01v8_lvt in p-tap rings) or `p` (pfet_01v8_lvt in n-tap rings) | |
| `w` | finger width in um, a unit device has two fingers | as the unit transistors |
| `l` | gate length in um | as the unit transistors |
| `units` | units of the input and the output device (of A and B for the pair) | 1 to 16 each |
| `kit` | process kit | `sky130` only |

### mirror_simple

The input device MIN is diode connected, and the output device MOUT shares its gate. The units lie in
common centroid along one row (for example MOUT MIN MOUT for a ratio of 1 to 2). The dummy finger at
each end has its gate on `s`, so it is off, and both sides on `s`, or on `in` where both counts are odd.

| Pin | Net |
|---|---|
| `in` | input, drains and gates of MIN, gates of MOUT |
| `out` | drain of MOUT |
| `s` | sources |
| `b` | body, on the ring |

### mirror_cascode

A wide-swing cascode mirror of two rows. The mirror row holds MIN and MOUT as in the simple mirror,
with their drains on the internal nets `x1` and `x2` and their gates on `in`. The cascode row holds
MCIN (from `x1` to `in`) and MCOUT (from `x2` to `out`) with their gates on the bias `vc`, so the
mirror devices run at the drain voltage that `vc` sets. Its fingers follow the order of the mirror
row beneath, MCIN above MIN and MCOUT above MOUT, so that the stack is matched as a whole. Because
MCIN and MCOUT share no net, the diffusion is broken wherever the device changes, and the segments
form the same palindrome as the mirror row. The dummies of the cascode row have both sides on the net
of the end column and their gates on `vc`. The cascode length is `lc` where it
is given, and `l` otherwise. The cascode row is drawn with the mirror's own device, or in an n mirror
with the native nfet_03v3_nvt where `cascode = "native"`, with the thick oxide, HVNTM and LVID of the
native unit. Its finger size must then be one that the kit models (see nfet_native).

| Pin | Net |
|---|---|
| `in` | input, top of the input cascode and gates of the mirror devices |
| `out` | output, drain of MCOUT |
| `vc` | cascode bias |
| `s` | sources |
| `b` | body, on the outer ring |

### mirror_afc

The active-feedback cascode mirror is the cascode mirror whose output cascode gate is the net `vg`,
driven by an amplifier that compares `x2` with `x1`. The amplifier is a common-centroid pair of the
other device type (MPA on `x1`, MPB on `x2`) with its tail MT, loaded by a simple mirror (MLA, MLB) of
the mirror's own type that returns its output on `vg`. The mirror, cascode and load rows sit in their
own rings inside one outer ring. The pair and the tail share a ring of the other tap type with the
body pin `bw`. `vg` is a net of its own, not a port. The mirror takes `lc` and `cascode` as the
cascode mirror does. The load lies in common centroid as the simple mirror, and the pair is ordered
MPB MPA MPA MPB.

The amplifier's output cannot pass its tail, which sits one gate-source voltage of the pair from `x1`,
so the loop holds `x2` at `x1` only where the output cascode needs less gate-source voltage than the
pair, as with a short cascode (`lc`). The library's cell `mirror_afc_p_w2_l1_u1x2`, whose cascode has
the mirror's length, fails this: its amplifier's output rests on the tail, its ratio follows `vb` and
its output resistance is that of a plain cascode.

The amplifier's inputs `x1` and `x2` are kept away from its output `vg`. In the cascode row `vg` takes
the poly bar above the row and `vc` the bar below, so that the track of `vg` lies across the row from
the source tracks `x1` and `x2`. In the pair row the drain track of `vg` lies next to the diffusion and
that of `ya` between it and the bar of `x1`. The jumpers of `x1` and `x2` come nearest to the rows,
then that of `s`, which runs the whole height of the jumpers of `x2` and `vg`, and then that of `vg`.

The amplifier sizes are given in the dict `amplifier`, every key of which is optional.

| Key | Meaning | Default | Limits |
|---|---|---|---|
| `w` | finger width in um of the pair, tail and load | the mirror's `w` | as the unit transistors |
| `l` | gate length in um of the pair, tail and load | the mirror's `l` | as the unit transistors |
| `units` | units of each side of the pair | 2 | even, 2 or more |

| Pin | Net |
|---|---|
| `in`, `out`, `vc`, `s`, `b` | as the cascode mirror |
| `vb` | gate bias of the amplifier tail |
| `vt` | source of the amplifier tail (the other rail) |
| `bw` | body of the amplifier pair and tail |

### diff_pair

A common-centroid pair in one row and one ring. The units are ordered A B B A, repeated, so the units
of each side must be equal and even. MA has its gate on `g1` and its drain on `d1`, MB its gate on
`g2` and its drain on `d2`, and both share the tail `s`.

The row is drawn as a mirror image about the centre line of its diffusion, so that both inputs see the
same wiring to the drains and the tail. The tail is strapped in met1 on a track next to the diffusion
on each side, and the two straps are joined by a met2 jumper at the left. The drains of MA run up to
the `d1` strap beyond the upper tail strap, with the `g1` poly bar beyond that, and the drains of MB,
the `d2` strap and the `g2` bar lie in the same order below. Each gate finger therefore crosses its
own drain strap and one tail strap over the same length, and never the other drain. Both gate bars
and every column strap span the whole row, so that the straps of the two sides are of equal length.
The space between the diffusion and the nearest track is the same on both sides. It is widened to
keep the upper tracks on the met1 grid where the finger width is a multiple of 10 nm, and for other
widths the upper tracks leave that grid to keep the mirror exact.

The dummy at each end has its gate and both sides on `s`. A dummy gate on an input would load that
input with the gate capacitance of one more finger to the tail. Each dummy gate has a poly contact of
its own on the lower tail strap, next to an MA finger, whose poly ends at the diffusion on that side,
so the contact pad may be wider than a short gate.

`tests/test_pair_symmetry.py` traces `g1` and `g2` in the GDS and requires equal poly, li1 and met1
area and perimeter and the same number of crossings over the straps of `d1`, `d2` and `s`. The row is
built by `pair_row` in `crocus/primitives/diff_pair.py` from the device, sizes, units, net names and
body, so that a pair inside a larger primitive is drawn the same way.

| Pin | Net |
|---|---|
| `g1`, `g2` | gates of MA and MB |
| `d1`, `d2` | drains of MA and MB |
| `s` | tail |
| `b` | body, on the ring |

## Parameters and cell names

Every parameter that changes the layout appears in the cell name, so that two cells of different
layout never share a name and one GDS or subcircuit cannot overwrite another. A parameter at its
default adds nothing to the name. Sizes are written in um with `p` for the point, exact to the nm
(1.68 um as `1p68`).

| Name part | Parameter | Added |
|---|---|---|
| `_w1`, `_l0p5`, `_nf4` | `w`, `l`, `nf` of a unit | always |
| `_iso` | `isolated` of nfet_lvt | where `True` |
| `_3p01x2p8` | `width`, `height` of a ring | always |
| `_n`, `_w1`, `_l0p5`, `_u1x2` | `polarity`, `w`, `l`, `units` of a group | always |
| `_lc0p5` | `lc` of the cascode mirrors | where given |
| `_native` | `cascode` of the cascode mirrors | where `native` |
| `_aw2`, `_al1`, `_au4` | `amplifier.w`, `amplifier.l`, `amplifier.units` of mirror_afc | where they differ from the default |

The parameter `kit` is left out, because `sky130` is its only value.

## Top cells

`crocus/cells.py` builds each primitive at two sizes as a top cell of its own. A transistor sits
inside the ring of its tap type, which clears the outline of the device (implant, LVTN, HVI, well, NPC
and met1) by 0.3 um. An isolated nfet brings its rings and wells with it. Magic's full DRC
flags a lone device without taps, and LVS needs a device to match, so each ring cell holds the least
unit of its tap type in the middle of its box, with its body on the ring's pin `b`.
`crocus/group_cells.py` builds the mirrors and the pair. Every top cell that holds a transistor, the
units and ring cells among them, is written with its placement record.

| Cell | Contents |
|---|---|
| `nfet_lvt_w0p42_l0p15_nf1` | nfet 0.42/0.15, one finger, in a p-tap ring |
| `nfet_lvt_w8_l0p5_nf4` | nfet 8/0.5, four fingers of 2 um, in a p-tap ring |
| `pfet_lvt_w0p42_l0p35_nf1` | pfet 0.42/0.35, one finger, in an n-tap ring |
| `pfet_lvt_w8_l1_nf4` | pfet 8/1, four fingers of 2 um, in an n-tap ring |
| `nfet_native_w1_l0p5_nf1` | native nfet 1/0.5, one finger, in a p-tap ring |
| `nfet_native_w1p68_l0p8_nf4` | native nfet 1.68/0.8, four fingers of 0.42 um, in a p-tap ring |
| `ring_ptap_3p01x2p8` | p-tap ring around 3.01 x 2.8 um, holding nfet 0.42/0.15 |
| `ring_ptap_6p02x3p6` | p-tap ring around 6.02 x 3.6 um, holding nfet 0.42/0.15 |
| `ring_ntap_3p01x2p8` | n-tap ring around 3.01 x 2.8 um, holding pfet 0.42/0.35 |
| `ring_ntap_6p02x3p6` | n-tap ring around 6.02 x 3.6 um, holding pfet 0.42/0.35 |
| `nfet_lvt_w2_l0p5_nf2_iso` | nfet 2/0.5, two fingers of 1 um, in an isolated p-well |
| `nfet_lvt_w8_l0p5_nf4_iso` | nfet 8/0.5, four fingers of 2 um, in an isolated p-well |
| `mirror_simple_n_w1_l0p5_u1x1` | n mirror, 1 to 1, units of two 1/0.5 fingers |
| `mirror_simple_p_w2_l1_u1x2` | p mirror, 1 to 2, units of two 2/1 fingers |
| `mirror_cascode_n_w1_l0p5_u1x1` | n wide-swing cascode mirror, 1 to 1, 1/0.5 fingers |
| `mirror_cascode_p_w2_l1_u2x2` | p wide-swing cascode mirror, 2 to 2, 2/1 fingers |
| `mirror_cascode_n_w1_l0p5_u1x1_lc0p5_native` | n wide-swing cascode mirror, 1 to 1, 1/0.5 fingers, native 1/0.5 cascodes |
| `mirror_afc_n_w1_l0p5_u1x1` | n active-feedback cascode mirror, 1 to 1, 1/0.5 fingers, p amplifier pair |
| `mirror_afc_p_w2_l1_u1x2` | p active-feedback cascode mirror, 1 to 2, 2/1 fingers, n amplifier pair |
| `diff_pair_n_w1_l0p5_u2x2` | n pair, two units a side, 1/0.5 fingers |
| `diff_pair_p_w2_l1_u4x4` | p pair, four units a side, 2/1 fingers |

Each top cell is listed in `signoff/cccii_p.toml`, where `signoff` runs DRC, LVS and extraction on it.

### Cells of a size of their own

One primitive at given sizes is built into the same top cell by

```
.venv/bin/python -m crocus.cells --cell KIND --param KEY=VALUE ... FOLDER
```

where KIND is the prefix of the primitive (`nfet_lvt`, `pfet_lvt`, `nfet_native`, `ring_ptap`,
`ring_ntap`, `mirror_simple`, `mirror_cascode`, `mirror_afc` or `diff_pair`). It writes
`FOLDER/gds/CELL.gds`, `FOLDER/netlist/CELL.spice` and the placement record
`FOLDER/gds/CELL.place.json`, and prints the cell name. An nfet_lvt with `isolated=true` is built
as an isolated cell. Each value is read as a list where it holds commas (`units=1,2`), as a boolean
where it is `true` or `false`, as a number where it is one, and as text otherwise. A dotted key fills a
dict (`amplifier.w=2`). A parameter that the primitive refuses ends the command with exit code 1 and
its message on stderr, and a malformed `--param` with exit code 2.

`make cells` removes only the cells that its previous run listed in `build/cells.txt` before it writes
the library's cells again, so that other cells in `build/` stay.
