# Design of the CCCII+ conveyor cccii_p

The conveyor is the mixed translinear loop of "New High Performance Realizations for
Current-Controlled Conveyor (CCCII)" (Minaei, Kaymak and Kuntman), section 2 and Figure 3, with its
diodes replaced by amplifier-held devices and its current mirrors replaced by regulated mirrors, so
that it works from a single 1.35 to 1.95 V supply over -40 to 125 C at every process corner. The
netlist is written by `crocus/cccii/schematic.py` from the unit primitives, with every size in
`crocus/cccii/sizing.py`. It holds 63 transistors (nfet_01v8_lvt and pfet_01v8_lvt only) and seven
MIM capacitors, and no ideal element. A transistor of several fingers is written as one instance
with `m` and `mult` equal to its fingers, which simulates the equal fingers in parallel at half the
cost of a line a finger and keeps the kit's mismatch spread at that of the whole device.

## Ports

| Port | Function |
|---|---|
| `vdd` | supply, 1.35 to 1.95 V |
| `vss` | ground and substrate |
| `y` | voltage input, held at vdd/2 by the testbenches |
| `x` | follows `y` through Rx |
| `z` | current output, Iz = +Ix |
| `ib` | bias current Io, 2 to 50 uA, drawn into the block |

## Circuit

### Translinear loop

M101 (nfet, 100/0.5) and M103 (pfet, 100/0.35) carry Io from `y`, and M102 and M104 copy their
gate-source voltages onto `x`. All four bodies are at `y` (M101 and M102 in an isolated p-well), so
the body effect adds nothing to the gate-source voltages at the low supply. M101 and M103 are not
diodes. The drain of M101 (`d1`) is fed by the loop source MB4, and the amplifier A1 drives the gate
`g1` so that `d1` sits at the level `vrp`. The drain of M103 (`d3`) is pulled by the loop sink MB1,
and A3 drives `g3` so that `d3` sits at `vrn`. The z mirror inputs are held at the drains of the
diode devices (`inp` at `d1`, `inn` at `d3`), so each diode device and its copy see the same drain
voltage and Iq equals Io without depending on the short-channel output conductance. A1 and A3 are
compensated by 0.2 pF MIM capacitors from gate to drain of M101 and M103.

When M103 leaks more than Io (fs and ff at 125 C, pfet 0.35 um) A3 drives `g3` above `y` until its
output reaches its own tail, and `d3` then rises above `vrn` until the drain-induced leakage of
M103 falls to Io. Because `inn` follows `d3` and not `vrn`, M104 still sees the drain voltage of
M103 and Iq stays within 2.5 % of Io there (`docs/headroom.md`).

### Drain levels

`vrp` is vdd less the difference of the gate-source voltages of a narrow pfet diode (MRP1, 4/1) and
a wide pfet follower (MRP3, 20/0.5), both at Io/4. `vrn` is the same difference for nfets (MRN1,
1/2, and MRN3, 20/0.5). The difference is set by the overdrive and not by the threshold, so it
tracks the saturation voltage of the mirror devices over corners, temperature and Io. The levels
are 0.21 to 0.37 V from their rails over the 45 points at Io = 20 uA.

### z mirrors

Each z mirror has an input device (MZP1, 80/2, and MZN1, 40/2) whose drain is the mirror input,
held at the drain level of its diode device by an amplifier (AP, AN) that drives the mirror gates.
The output device (MZP2, MZN2) has an output cascode (MZP3, 40/0.5, and MZN3, 20/0.5) whose gate is
driven by a two-stage amplifier (AQ, AM) that holds the output device's drain at the input
device's drain. The mirror ratio then does not depend on Vz, and the output resistance is
multiplied by the gain of the amplifier (60 to 2000 over the operating points). The second
stage lets the cascode gate swing to either rail, which a single stage with its input pair near the rail cannot do. In an
earlier version with five-transistor amplifiers there, the p cascode gate stopped at 0.5 V at sf,
-40 C, 1.35 V, the output device's drain sat 0.11 V above the input device's, and Iz/Ix was 0.85
with Rz at 0.67 MOhm.

### Bias

`ib` enters the nfet diode MB0 (10/2). Its copies are the loop sink MB1, the reference MB2 of the
pfet side (Io/2) and the tails of the amplifiers with nfet pairs (Io/4 each). MB2 has a cascode
(MB2C, gate at the diode `rna` of the `vrn` generator), because its drain sits near `vdd` while MB0
sits at its own Vgs, and without the cascode that difference made M101 carry 1.28 Io at sf, -40 C,
1.95 V and Io = 2 uA.
The pfet reference MB3 (40/1) is held by the amplifier AR at the drain level of its copy MB4 (80/1),
the loop source, because at 125 C and Io = 2 uA a plain pfet diode copied 3 uA into M101 (1.5 Io).
MB3 also biases the tails of the amplifiers with pfet pairs (Io/4 each) and the second stages. Every
current of the block therefore scales with Io.

### Amplifiers

| Amplifier | Pair | Holds | Drives |
|---|---|---|---|
| AR | nfet 0.5/4, pfet load 4/1, tail Io/4 | MB3 drain at `d1` | `pb` |
| A1 | as AR, load 8/1 | `d1` at `vrp` | `g1` |
| AP | as AR | `inp` at `d1` | `vgp` |
| AQ | nfet 1/8, pfet load 8/2, tail Io/4, second stage pfet 8/1 on an Io/4 sink | `xp` at `inp` | `vcp` |
| A3 | pfet 1/1, nfet load 2/1, tail Io/4 | `d3` at `vrn` | `g3` |
| AN | as A3 | `inn` at `d3` | `vgn` |
| AM | pfet 2/2, nfet load 4/2, tail Io/4, second stage nfet 4/1 on an Io/4 source | `xn` at `inn` | `vcn` |

The pairs near `vdd` are long and narrow so that their tail sits low enough for the load at sf,
-40 C, and their loads are 4/1 rather than short, because at fs, 125 C and Io = 2 uA a 10/0.5 load
leaked more than the tail and held A1's output at the rail. A1 drives `g1` to within 0.1 V of `vdd`
at -40 C and Io = 50 uA, so its load is twice as wide, which lifted I101 there from 0.78 to 0.96 of
Io. The offset of AQ and AM moves the drain of the output mirror device and so the current gain. At
ss, -40 C, 1.35 V the 3 sigma spread of the current gain over 40 samples was 5.7 % with pairs of
the size of AP and AN, and 3.8 % with four times their area at the same W/L, which AQ and AM have.
The mirror devices have four times the area of the first sizing (40/1 and 20/1) for the same reason.

## Hand sizing

`python -m crocus.cccii.sizing` reads the gm/Id tables of `data/device_tables/` (written by
`scripts/device_tables.py`) and checks ten headroom limits at the 45 points and at Io = 2, 20 and
50 uA: the gate of each loop device against its amplifier's output range, the drain of each loop
device against its saturation voltage, the mirror, cascode, loop source and loop sink against the
drain levels, each with 50 mV to spare. Its output at the commit that adds this page:

| Limit | Least margin (mV) | Corner | Temp (C) | vdd (V) | Io (uA) |
|---|---|---|---|---|---|
| n loop gate | 44 | fs | -40 | 1.35 | 50 |
| p loop gate | 3 | sf | -40 | 1.35 | 50 |
| n loop drain | 153 | fs | 125 | 1.35 | 50 |
| p loop drain | 19 | fs | 125 | 1.35 | 50 |
| p mirror | 67 | ss | -40 | 1.35 | 20 |
| n mirror | 70 | fs | -40 | 1.35 | 2 |
| p cascode | 22 | fs | 125 | 1.35 | 50 |
| n cascode | -4 | sf | 125 | 1.35 | 50 |
| loop source | 94 | fs | 125 | 1.35 | 2 |
| loop sink | 57 | fs | -40 | 1.35 | 2 |

The n cascode misses its 50 mV allowance by 1 mV (ss) and 4 mV (sf) at 125 C, 1.35 V and
Io = 50 uA. It is still saturated there, and the operating points below show it so. The supply
budget of the sizing is 155 uA with Iq = Io and 168 uA with Iq at the 1.33 Io that the bias rows
allow, within the 170 uA that leaves 30 uA under the specification's limit.

## Operating points

`python -m crocus.cccii.operating docs/headroom.md` runs 225 ngspice operating points of the
schematic: the 45 points at Io = 2, 20 and 50 uA, and at Io = 20 uA with Ix = -20 and +20 uA, which
moves Iq of each side by 10 uA. The table in `docs/headroom.md` gives I101, I103 and Iq against
their designed values, the systematic offset, the supply current, the least saturation margin with
its device, and the DC gain of the two output cascode amplifiers.

| Figure | Least | Greatest |
|---|---|---|
| I101 / Io | 0.883 (fs, -40 C, 1.35 V, 2 uA) | 0.988 (sf, -40 C, 1.35 V, 50 uA) |
| I103 / Io | 0.892 (ss, -40 C, 1.35 V, 2 uA) | 1.055 (fs, 125 C, 1.95 V, 2 uA) |
| Iq / Io | 0.892 (ss, -40 C, 1.35 V, 2 uA) | 1.012 (fs, 125 C, 1.95 V, 2 uA) |
| Vx - Vy at Io = 20 uA | -0.89 mV (fs, 125 C, 1.35 V) | 0.20 mV (sf, -40 C, 1.35 V) |
| Vx - Vy at Io = 2 and 50 uA | -2.06 mV (fs, 125 C, 1.95 V, 2 uA) | 0.78 mV (sf, -40 C, 1.35 V, 50 uA) |
| Supply at Io = 20 uA | 146.2 uA (fs, 125 C, 1.35 V) | 155.2 uA (sf, 125 C, 1.95 V) |
| Gain of AQ | 60 (sf, -40 C, 1.35 V, 50 uA) | 2054 (fs, -40 C, 1.95 V, 20 uA) |
| Gain of AM | 114 (fs, 125 C, 1.35 V, 50 uA) | 1589 (ss, 125 C, 1.95 V, 2 uA) |

The systematic offset stays within the 3 mV budget at every point and every Io.

Not every device is saturated at every point. In 74 of the 135 rows one device of an amplifier is
not, and no device of the signal path is:

- A3's pair device A3B, in 33 rows, at 125 C and at fs and ff at 27 C. This is A3 at the top of its
  output range while M103 leaks (see Translinear loop).
- A1's tail A1T, in 23 rows, most of them at Io = 50 uA, and AP's tail and pair device in 6 rows at
  Io = 50 uA. At 12.5 uA of tail current the long pairs leave the tail too little. The amplifiers
  still hold their nodes with less gain, and I101 stays at 0.96 Io or more at Io = 50 uA.
- AQ's pair device AQA, in 9 rows, and AQ's tail in 2 and AN's pair device in 1.

The z mirrors stay saturated with Iq moved by 10 uA either way, with 22 mV to spare at the least
(ss, -40 C, 1.35 V). The supply current by branch is in `docs/headroom.md`.

## Rx and Rz

`python -m crocus.cccii.model` predicts Rx from the tables with Iq = Io, taking the source
transconductance as n gm with n read from each table's greatest gm/Id. It also evaluates equation 4
and the adapted equation 5 from the operating point. At tt, 27 C, 1.5 V the predictions and the
benches on the schematic (`crocus/cccii/bench.py`, run by `tests/test_characterisation.py`) are:

| Figure | Hand (tables) | Operating point | Bench |
|---|---|---|---|
| Rx at Io = 2 uA | 7.43 kOhm | | 8.99 kOhm |
| Rx at Io = 5 uA | 3.18 kOhm | | |
| Rx at Io = 10 uA | 1.69 kOhm | | |
| Rx at Io = 20 uA | 0.905 kOhm | 1.104 kOhm | 1.068 kOhm |
| Rx at Io = 50 uA | 0.403 kOhm | | 0.469 kOhm |
| Rz | | 4231 MOhm | 3635 MOhm |
| Iz/Ix | | | 0.99994 (dc), 0.99995 (ac) |

The hand Rx reads 14 to 17 % low, because the tables are taken at a drain voltage of 0.6 V with
the body at the source, and n is read from the deepest weak inversion. Equation 5 reads 16 % high,
because the amplifiers' gain has begun to fall at the 1 kHz of the bench. Each comparison is a test
of `tests/test_characterisation.py`, whose bounds (0.7 to 1.4 for the hand Rx, 0.8 to 1.25 for
equation 4, 0.6 to 1.6 for equation 5, 1 % between the dc and ac gains, and 1 mV between the
systematic offset and the mean of 40 mismatch samples) fail on a factor of 2 or a reversed sign.

## Layout

`crocus/cccii/layout.py` draws the conveyor from the same sizes and nets that write the schematic, so
a change in `crocus/cccii/sizing.py` or in the device list reaches both. Every device is drawn in
rows of the primitive library (layout primitives manual, section Rows, mirrors and the pair): a row
holds fingers of one type, width and length on shared diffusion, with its source and drain straps
in met1 and its gate on a poly bar, and each row sits in a guard ring of its own. The rows are
stacked in one column on the placement grid. A met2 bus at the left holds a column for every net
that reaches more than one strap, every port, every body and every capacitor plate, and each strap
runs out in met1 to its column. The bus lies inside every ring, so no strap crosses a ring. The
rings reach their body net through a via where its bus column crosses the ring's met1. The pins
`vdd vss y x z ib` are met3 wires from the bus to the left edge.

| Rows, bottom up | Devices | Finger | Order |
|---|---|---|---|
| n bias | MB0, MB1, MB2 | 2.5 um | common centroid |
| n tails | MRP2, MRN4, ART, A1T, APT, AQT, AQI | 1.25 um | a unit each |
| bias cascode, rna follower and diode | MB2C; MRN3; MRN1 | 5, 5, 0.5 um | |
| p bias | MB3, MB4, MRP4, MRN2, A3T, ANT, AMT, AMI | 10 um | MB3 and MB4 centred, the rest at the sides |
| rpa diode and follower | MRP1; MRP3 (own n-well at vrp) | 2, 5 um | |
| n z mirror in an outer ring | MZN3 above MZN1, MZN2 | 5, 10 um | common centroid |
| n amplifier loads and AMS | AMLA/B, ANLA/B, A3LA/B; AMS | 2, 1, 1; 2 um | common centroid |
| p amplifier pairs | AMA/B, ANA/B, A3A/B | 2, 1, 1 um | one finger a device |
| p loop pair, n-well at y | M103, M104 | 5 um | common centroid |
| n loop pair, isolated p-well at y | M101, M102 | 5 um | common centroid |
| n amplifier pairs | ARA/B, A1A/B, APA/B, AQA/B | 0.5, 0.5, 0.5, 1 um | one finger a device |
| p amplifier loads and AQS | ARLA/B, A1LA/B, APLA/B, AQLA/B; AQS | 2, 4, 2, 4; 4 um | common centroid |
| p z mirror in an outer ring | MZP1, MZP2 below MZP3 | 10, 5 um | common centroid |

A device's width is split into fingers of the row's finger width, in units of two fingers around
a drain. A mirror row lays its units as a palindrome, so every device of it has its gate centroid
on the row's centre. The loop pairs break their diffusion wherever the source changes between y and
x. The amplifier input pairs are of the least width that the kit draws at their length, so each
device is one finger and the two centroids lie one gate pitch apart. Each end of a row has a
dummy finger with its gate, drain and source on the net of the end column, which LVS drops. The
seven MIM capacitors (layout primitives manual, section cap_mim) stand in a column at the right,
their bottom plates joined to the bus by met3 wires and their top plates by met4 and a via3 onto a
met3 wire.

The cell `cccii_p_k2` is the same generator with the z output devices (MZP2, MZP3, MZN2 and MZN3)
twice as wide, which gives Iz = 2 Ix. Its schematic is written from the same sizes, and it is judged
by drc, lvs and pex only. Any whole ratio can be built by `crocus.cccii.sizing.z_ratio` and
`crocus.cccii.layout.write`.

![Layout of cccii_p](cccii_p.png)

The picture is drawn from the built GDS by `scripts/layout_picture.py build/gds/cccii_p.gds
docs/cccii_p.png`.

## Extraction

`signoff` extracts the conveyor with Magic. With resistance, Magic puts about 48,000 resistors into
the netlist, 39,000 of them on vss, where every contact of every p-tap ring becomes a node. One
operating point of that netlist took 4 min 28 s in ngspice at tt, 27 C and 1.5 V, and its dc search
needed gmin stepping, while the sign-off needs some thousands of such runs. The conveyor is
therefore judged on the netlist with capacitance only (`parasitics = "c"`), whose operating points
take under a second.

## Measured on the schematic

`signoff run signoff/cccii_p.toml` at commit a215e0e (2026-12-25) judged every row on the
schematic at the 45 points, because the conveyor has no layout yet. Each binding row is met there,
and each stays open in `signoff/pending` until it is judged on the extracted netlist.

| Row | Limit | Worst on the schematic | At |
|---|---|---|---|
| `rx_ratio` | at least 3 | 17.63 | fs, 125 C, 1.35 V |
| `current_gain` | 0.95 to 1.05 | 0.9976 | sf, -40 C, 1.35 V |
| `rz` | at least 5 MOhm | 82.3 MOhm | sf, -40 C, 1.35 V |
| `bandwidth` | at least 20 MHz | 29.4 MHz | fs, 125 C, 1.35 V |
| `offset` | -10 to +10 mV, 3 sigma | 6.12 mV | sf, -40 C, 1.35 V |
| `supply_current` | at most 200 uA | 155.2 uA | sf, 125 C, 1.95 V |
| `current_gain_io_ends` | 0.95 to 1.05 | 0.9973 | sf, -40 C, 1.5 V, 50 uA |
| `offset_io_ends` | -10 to +10 mV | -2.06 mV | fs, 125 C, 1.95 V, 2 uA |
| `bias_i101` | 0.75 to 1.33 | 0.877 | ss, -40 C, 1.35 V, 2 uA |
| `bias_i103` | 0.75 to 1.33 | 0.893 | ss, -40 C, 1.35 V, 2 uA |
| `bias_iq` | 0.75 to 1.33 | 0.880 | ss, -40 C, 1.35 V, 2 uA |
| `current_gain_mismatch` | 0.95 to 1.05, 3 sigma | 1.042 | ss, -40 C, 1.35 V |
| `stability` | at most 5 % | 0.78 % | tt, 125 C, 1.95 V, 2 uA |
| `voltage_gain` (stretch) | at least 0.97 | 0.9985 | ff, 125 C, 1.95 V |
| `linear_range` (stretch) | at least 60 % | 11.4 %, missed at 42 of 45 points | sf, -40 C, 1.35 V |
| `rx_io20` (datasheet) | | 0.918 to 1.285 kOhm | |

The stretch row `linear_range` is missed. Vx follows Vy only while both loop halves keep their
drain levels, and the drain levels take 0.2 to 0.35 V from each rail, so the span shrinks at the
low supply and the cold slow corners. The same run caught the faults `half_z_mirror` and
`open_cascode_feedback`. Runs of the `iz_dc` and `zout` benches on the patched schematics at the 45
points gave Iz/Ix of 0.76 to 0.78 and Rz of 0.74 to 2.1 MOhm.

## Convergence

The circuit holds seven amplifier loops, and ngspice does not always find its operating point
directly. `signoff` runs ngspice in its HSPICE compatibility mode, where every point of a dc sweep is
a new search, and a search that fails goes on to the transient fallback, whose answer was seen 1 to
4 % off in the current gain. At ff, -40 C, 1.5 V, 13 of 40 mismatch samples of `iz_dc` needed the
fallback with reltol = 1e-4, and their current gain spread to 0.950 to 1.050 (3 sigma). With
reltol = 1e-5 the same samples spread to 0.979 to 1.025, so every sign-off and every run of the
project's scripts sets reltol = 1e-5 (`[spice]` of `signoff/cccii_p.toml`, `crocus/spice.py`). Some
points still need the fallback, and `signoff` notes it for the benches `offset`, `vx_vy` and
`iz_dc`. Within the 40 samples of that point a fallback answer differed from a direct
one of the same sample by up to 1.3 %, which the 3 sigma margin of `current_gain_mismatch` (0.8 %) does not fully
cover.
