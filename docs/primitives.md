# Layout primitives

Every primitive is a laygo2 `UserDefinedTemplate`. Its generator draws the shapes of one device or
ring as laygo2 rectangles and pins in a virtual instance, and the same parameters give its SPICE
subcircuit, so that layout and schematic cannot drift apart. Sizes are given in um and drawn in whole
nm. A size off the 5 nm manufacturing grid, outside a device's limits, or for a device or kit that the
library does not draw raises `LayoutError` (a `ValueError`) with the offending value in its message.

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
corner of that boundary, so that the bounding box that laygo2 places by is the drawn one and
primitives abut without spacing errors.

## Shapes and the GDS writer

laygo2 draws every shape of a primitive: diffusion, taps, poly, contacts, implants, LVTN, wells, li1,
met1 and the pins. laygo2 writes GDS only through gdspy, so `crocus/export/gds.py` writes a laygo2
design through `klayout.db` instead. The writer flattens the virtual instances into one top cell,
merges each drawing layer, draws each pin of the top-level design on the drawing and pin purposes of
its metal and puts its label on the label purpose. Only the labels are objects that laygo2 does not
hold: the writer makes them from the pin names. No shape is drawn in `klayout.db` directly.

## nfet_lvt and pfet_lvt

`crocus/primitives/nfet_lvt.py` and `crocus/primitives/pfet_lvt.py` draw one multi-finger
transistor (`sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8_lvt`). The gates run vertically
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

## Top cells

`crocus/cells.py` builds each primitive at two sizes as a top cell of its own. A transistor sits
inside the ring of its tap type, which clears the outline of the device (implant, LVTN, well, NPC and
met1) by 0.3 um. Magic's full DRC
flags a lone device without taps, and LVS needs a device to match, so each ring cell holds the least
unit of its tap type in the middle of its box, with its body on the ring's pin `b`.

| Cell | Contents |
|---|---|
| `nfet_lvt_w0p42_l0p15_nf1` | nfet 0.42/0.15, one finger, in a p-tap ring |
| `nfet_lvt_w8_l0p5_nf4` | nfet 8/0.5, four fingers of 2 um, in a p-tap ring |
| `pfet_lvt_w0p42_l0p35_nf1` | pfet 0.42/0.35, one finger, in an n-tap ring |
| `pfet_lvt_w8_l1_nf4` | pfet 8/1, four fingers of 2 um, in an n-tap ring |
| `ring_ptap_3p01x2p8` | p-tap ring around 3.01 x 2.8 um, holding nfet 0.42/0.15 |
| `ring_ptap_6p02x3p6` | p-tap ring around 6.02 x 3.6 um, holding nfet 0.42/0.15 |
| `ring_ntap_3p01x2p8` | n-tap ring around 3.01 x 2.8 um, holding pfet 0.42/0.35 |
| `ring_ntap_6p02x3p6` | n-tap ring around 6.02 x 3.6 um, holding pfet 0.42/0.35 |

Each top cell is listed in `signoff/cccii_p.toml`, where `signoff` runs DRC, LVS and extraction on it.

## Not drawn yet

The isolated p-well (deep n-well) option of the nfet, the native nfet_03v3_nvt cascode, the three
mirrors and the differential pair come with the next primitives, and stand in `signoff/pending`
until then.
