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
M103 and Iq stays within 2.5 % of Io there (Operating points of cccii_p).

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
| AR | nfet 0.5/4, pfet load 4/1, tail Io/8 | MB3 drain at `d1` | `pb` |
| A1 | as AR, load 8/1 | `d1` at `vrp` | `g1` |
| AP | nfet 1/4, pfet load 8/1, tail Io/4 | `inp` at `d1` | `vgp` |
| AQ | nfet 2/8, pfet load 16/2, tail Io/4, second stage pfet 8/1 on an Io/4 sink | `xp` at `inp` | `vcp` |
| A3 | pfet 1/1, nfet load 2/1, tail Io/4 | `d3` at `vrn` | `g3` |
| AN | pfet 2/1, nfet load 4/1, tail Io/4 | `inn` at `d3` | `vgn` |
| AM | pfet 4/2, nfet load 8/2, tail Io/4, second stage nfet 4/1 on an Io/4 source | `xn` at `inn` | `vcn` |

The pairs near `vdd` are long and narrow so that their tail sits low enough for the load at sf,
-40 C, and their loads are 4/1 rather than short, because at fs, 125 C and Io = 2 uA a 10/0.5 load
leaked more than the tail and held A1's output at the rail. A1 drives `g1` to within 0.1 V of `vdd`
at -40 C and Io = 50 uA, so its load is twice as wide, which lifted I101 there from 0.78 to 0.96 of
Io. The offset of AQ and AM moves the drain of the output mirror device and so the current gain. At
ss, -40 C, 1.35 V the 3 sigma spread of the current gain over 40 samples was 5.7 % with pairs of
the size of the plain pairs, and 3.8 % with four times their area at the same W/L. AQ, AM, AP and AN
are now wider again (see Mismatch of the current gain).
The mirror devices have four times the area of the first sizing (40/1 and 20/1) for the same reason.

### Compensation

Each amplifier loop is compensated by a MIM capacitor from its output to the node that its output
drives, which splits the two poles of the loop. The loop of AR, whose output `pb` carries the gates
of every pfet copy, is compensated by a load on `pb` and a small capacitor across MB3.

| Capacitor | Across | Size | Loop |
|---|---|---|---|
| C1, C3 | gate to drain of M101 and M103 | 10 x 10 um | A1, A3 |
| CP, CN | `vgp` to `inp`, `vgn` to `inn` | 12 x 12, 7 x 7 um | AP, AN |
| CQ, CM | output of the first stage to the cascode gate | 12 x 12, 10 x 10 um | AQ, AM |
| CR | `pb` to `vdd` | 25 x 25 um | AR |
| CB | `pbd` to `pb`, top plate on `pbd` | 10 x 10 um | AR |

The first layout had CP, CN, CQ and CM at 5 x 5 um, CR at 10 x 10 um and the tail of AR at Io/4,
and its extracted netlist rang at Io = 2 uA at every corner. Loop gains taken by double injection on
that netlist showed why. At tt, 27 C, 1.35 V and 2 uA the loops AR, AQ and AP crossed unity at 4.1
to 4.3 MHz with -5 to -10 degrees of margin, and locked into one mode. The schematic had the same
three loops at only 19 to 32 degrees. AR's own input `pbd` is a high-impedance drain, so both of its
poles are low. CP was small against the 0.74 pF of the MZP1 and MZP2 gates on `vgp`, and the wiring
on `oq` and `vcp` lowered the second pole of AQ and AM. Those loop gains were taken with the
capacitors of the extracted netlist edited in a scratch copy, before the project had its loop tool.

Moving CR across MB3, from `pb` to `pbd`, gave AR the most margin, but the conveyor then powered up
into a second dc state, with `pb` at `vdd`, every pfet copy off, the diode `rna` at 0.34 V and MB2C
off, so that nothing pulled `pbd` down. A supply ramp of 10 us at Io = 20 uA ended there at tt,
27 C and at ss, -40 C, and the sign-off's transient fallback of the dc search found it for the `rx`
and `offset` benches at ss, -40 C. CR therefore went to `vdd`, at 25 x 25 um, and AR's tail to Io/8
(ART 1.25/2).

That left AR with too little margin after extraction. The sign-off of commit 1f8865d missed
`stability` at one point, tt, 125 C, 1.95 V and Io = 2 uA, at 6.3 %, and the design notes of that
run read the miss as a slow drift of Vx. It was not: the response of Vx to the step of Vz, 48 uV
in all, rang at 2.18 MHz and fell to about 0.58 of its swing each cycle, a damping of about 0.09,
and the bench reads a response under 0.1 mV against that floor. The node voltages of that run,
fitted to a sine of 2.18 MHz from 0.4 to 2.05 us after the step, had the largest ringing on `pbd` (250 uV),
`AR_t` and `AR_m` (110 uV each), so the mode is AR's.

`crocus.cccii.loops` now measures every amplifier loop of a netlist, schematic or extracted, at
one point (see its own text for the method):

```
.venv/bin/python -m crocus.cccii.loops NETLIST tt 125 1.95 2e-6
```

At tt, 125 C, 1.95 V and Io = 2 uA it gave, on the extracted netlist of commit 1f8865d, AR 11.6
degrees at 2.20 MHz, A1 42.6 degrees, and 55 to 78 degrees for the other five loops. The unity-gain
frequency agrees with the ringing of the `step` bench at that point (2.18 MHz), and a margin of
about 11 degrees with its damping of 0.09. The schematic of the same commit gave AR 34.7 degrees.
Without the wiring capacitance of `pbd` (26.7 fF in the extraction) the margin was 21.6 degrees,
and 100 fF more on `pbd` took it to 0, so the pole of `pbd` is the one that extraction lowered.

These changes to the extracted netlist of commit 1f8865d were tried first, each in a scratch copy at that one
point (capacitors and resistors added to the netlist, margin of AR):

| Change | AR unity gain (MHz) | AR margin (degrees) |
|---|---|---|
| none | 2.24 | 10.9 |
| AR's tail at Io/16 | 1.68 | 18.1 |
| AR's tail at Io/4 | 2.99 | 5.1 |
| CR twice as large | 1.78 | 21.9 |
| CR four times as large | 1.19 | 38.9 |
| 60 kOhm in series with CR | 2.82 | 29.3 |
| 100 fF from `pb` to `pbd` | 1.33 | 26.8 |
| 200 fF from `pb` to `pbd` | 0.94 | 38.5 |

The margins of this table were read at the first point past unity gain of a sweep of 40 points a
decade; for the netlist without change that read 10.9 degrees where the tool gives 11.6. A
capacitor across MB3 splits the poles of `pb` and `pbd` at a sixth of CR's area. 200 fF of it,
added to the same netlist, brought the largest ring of the `step` bench at Io = 2 uA, 125 C and
1.95 V from 6.3 % to at most 0.15 % at tt, ss, ff and sf. That is CB, 10 x 10 um, drawn. On the
schematic and the extracted netlist of the layout with CB and the start-up devices below,
`crocus.cccii.loops` gives at the same point:

| Loop | Schematic: unity gain (MHz) | margin (degrees) | Extracted: unity gain (MHz) | margin (degrees) |
|---|---|---|---|---|
| AR | 0.94 | 47.1 | 0.82 | 37.5 |
| A1 | 1.91 | 67.3 | 1.65 | 61.4 |
| A3 | 3.09 | 83.0 | 2.65 | 77.8 |
| AP | 1.35 | 71.0 | 1.25 | 68.3 |
| AN | 3.45 | 65.1 | 3.09 | 56.4 |
| AQ | 1.22 | 64.4 | 1.12 | 60.5 |
| AM | 2.16 | 68.1 | 1.97 | 62.9 |

The same tool on the extracted netlist of the `.ci/run` of commit a1dc8b4, at the 45 points and
Io = 2 and 50 uA (630 runs), found every loop's least margin at Io = 2 uA:

| Loop | Least margin (degrees) | At | Unity gain there (MHz) |
|---|---|---|---|
| AR | 34.7 | ff, 27 C, 1.95 V | 1.01 |
| A1 | 60.7 | ff, 125 C, 1.95 V | 1.77 |
| A3 | 70.2 | tt, -40 C, 1.95 V | 3.37 |
| AP | 66.8 | ff, 27 C, 1.95 V | 1.55 |
| AN | 50.6 | fs, -40 C, 1.95 V | 4.51 |
| AQ | 57.1 | sf, -40 C, 1.95 V | 1.54 |
| AM | 62.1 | fs, 125 C, 1.95 V | 1.78 |

The return ratio of AR and A1 is negative at low frequency. On the schematic at that point AR's
is -42.40 in the ac run at 1 Hz and -42.40 from a dc sweep of the injected source
(`tests/test_loops.py`), so the sign is not an artefact of the ac run; which path through the
block turns it was not traced. Their margins are the angle between the return ratio and -1 at
unity gain all the same, and the transient of the `step` bench is what the sign-off judges.

### Mismatch of the current gain

The row `current_gain_mismatch` takes the mean -/+ 3 sigma of 40 mismatch samples of the current
gain at each point (`iz_dc` then, `dc` now), and its worst point is ss, -40 C, 1.35 V. With the sizes of the `.ci/run` of 68b2fba the
sign-off read 0.9542 there, and the `.ci/run` of commit 989a486, whose extraction orders the devices
differently and so draws other samples, read 0.9484 and missed the row. The spread of 40 samples
is itself uncertain by about 11 % (1 sigma), so a margin of a few tenths of a percent is no
margin. The table gives 40 samples of the schematic at that point (seeds 1 to 40, the project's
bench runner) with one group of devices doubled in width at a time, the same samples in every
column.

| Devices doubled | Mean | Sigma | Mean - 3 sigma |
|---|---|---|---|
| none | 0.99824 | 0.01663 | 0.9484 |
| z mirrors MZN1, MZN2, MZP1, MZP2 | 0.99723 | 0.01725 | 0.9455 |
| M101 to M104 | 0.99826 | 0.01488 | 0.9536 |
| pairs and loads of A1, A3 and AR | 0.99823 | 0.01355 | 0.9576 |
| pairs and loads of AP and AN | 0.99863 | 0.01263 | 0.9607 |
| pairs and loads of AQ and AM | 1.00220 | 0.01200 | 0.9662 |
| pairs and loads of AQ, AM, AP and AN | 1.00065 | 0.01027 | 0.9698 |

The mirror devices themselves do not set the spread; the offsets of the four amplifiers that hold
the z mirrors' drains and gates do. Their pairs and loads are therefore twice as wide as before,
at the same lengths (AQ 2/8 with loads 16/2, AM 4/2 with 8/2, AP 1/4 with 8/1, AN 2/1 with 4/1),
which gives 1.0024 -/+ 3 x 0.0103 (0.9714 to 1.0334) at that point on the schematic. With them the
schematic keeps a least bandwidth of 34.3 MHz (fs, 125 C, 1.35 V) and a largest ring of 0.10 %
(fs, -40 C, 1.5 V, 2 uA).

### Start-up

CB across MB3 brought back the second dc state of the power-up: with it, the supply ramp of
`tests/test_startup.py` ended stuck at ss and sf, -40 C, 1.35 V, at Io = 2 and 20 uA. In that state
`pb` sits at `vdd`, MB3 and MRN2 are off, `rna` falls and turns the cascode MB2C off, `pbd` floats
up to 1.15 V, above `d1` at 0.68 V, and AR holds `pb` at `vdd` (ss, -40 C, 1.35 V, 20 uA, 59 us
after the start of the ramp, with a first start-up switch, gated by `pbd`, that did not act).

The start-up devices sense that the pfet reference carries no current. MSD (20/1) is a copy of MB3
that could carry Io/4, against the sink MSDK (1/8, Io/40): its drain `sd` is near `vdd` whenever
the reference conducts, and falls to `vss` when it does not. MSW (2/4, source on `vdd`, gate on
`sd`) then pulls `su` up against MSK (1/8, Io/40), and MSN (1/1, drain on `pb`, gate on `su`) pulls
`pb` down, so that every pfet copy conducts and the loop starts. MSN is far stronger than the tail
of AR, which holds `pb` up in the stuck state. Once the reference conducts, `sd` rises, MSW turns
off, MSK takes `su` back to `vss` and MSN lets `pb` go. In operation the start-up devices draw Io/40
through MSD, and MSK and MSN carry only leakage.

Two earlier switches were dropped. The first pulled `pb` down through a pfet whose source sat on
`pb`, against an Io/4 sink. It started the block, but ngspice then found the operating point only
through its transient fallback at 8 of the 135 points of the operating-point table (at -40 C). The
second pulled `pbd` down through a pfet (2/4, later 8/1) gated by `sd`, under `d1`, so that AR would
pull `pb` down. A pfet cannot take `pbd` much under one threshold above `sd`, and in the stuck state
at ss and tt, -40 C, 1.35 V, `d1` floats near 0.5 V, where AR's input device on `d1` conducts
little. The block then started 50 to 90 us after the start of the ramp, and the `startup` bench on
the schematic missed its row at three of its 60 points at 2/4 (0.73 and 0.82, and one run that its
guard voided) and, once the z mirror amplifiers were enlarged (see Mismatch of the current gain),
at one point at 8/1 (ss, -40 C, 1.35 V, 2 uA, guard voided at 0.39 of the designed current).
`tests/test_startup.py` keeps that last case, which must miss. With MSN on `pb` the block is
running by the end of the 10 us ramp at that point, and the bench meets the row at all 60 points of
the schematic, 1.0002 to 1.0029, none of whose operating points needed the transient fallback.

`tests/test_startup.py` ramps the supply of the schematic from zero over 10 us at the five corners
(tt, 27 C, 1.5 V and the four skewed corners at their worst temperature and supply) with Io = 2 and
20 uA, and requires 0.8 of the designed supply current after 60 us. The block starts at each of
them, and so it does with a ramp of 1 us, with a ramp of 200 us, and with Io switched on 20 us
after the supply began to rise. With CR moved across MB3, at tt, 27 C, 1.5 V and 20 uA, it powers
up stuck without MSW and starts with it. The same test requires, at those five corners and Io = 2
and 50 uA, that the operating point keeps `su` within 0.1 V of `vss` and MSN's current under 1 %
of Io. It also runs the `startup` bench on the schematic at its 60 points.

The extracted netlist of the earlier layout, with the switch on `pbd`, started without any switch.
With MSW's gate tied to `vdd` (`tests/faults/no_startup.patch`, applied to a copy of commit b994684
and run with `signoff sim signoff/cccii_p.toml startup`) its extraction with capacitance only met
the row at all 60 points, 0.9992 to 1.0024, because the capacitance that the extraction adds took
`pbd` under `d1` within about 1 us of the end of the ramp, while the schematic missed the row at 19
of them, stuck or started partly. With MSN on `pb` the same patch, applied to a copy of commit
4d02c97, leaves the extraction stuck at 18 of the 60 points (0.17 to 0.26 of the designed current,
so the bench's guard voids the run) and started partly at others (0.72 at the least), all of the
dead ones at 1.35 V or at -40 C. The fault `no_startup` of the sign-off plants it and must fail
`spec:startup`. `tests/test_startup.py` applies it to a copy of the generator too and requires the
power-up of the schematic to end stuck at ss and sf, -40 C, 1.35 V, at Io = 2 and 20 uA.

### Dead-state guard of the benches

A block stuck in the second dc state reads a huge Rx and Rz, a small supply current and no
ringing, so it would pass `rx_ratio`, `rz`, `supply_current` and `stability`. Every bench therefore
reads the supply current at its own operating point as a share of the designed 7.65 Io (the sum of
`branch_currents` in `crocus/cccii/sizing.py` with Iq = Io) and sets the variable `live` only when
the share is at least 0.5. Each printed figure is formed with `$live`, so a dead block leaves
ngspice with an error on the figure's line, and `signoff` voids the run. The share is printed as
`idd_share`, which no row judges. The `startup` bench alone prints its figure as zero instead,
because `signoff` counts a fault as caught only when a row goes from met to missed, and a voided
run is an error. In the `.ci/run` of commit 40df6ca the fault `no_startup` left the extraction
stuck at 18 of the 60 points, those runs were voided, and the fault was not counted as caught.

| Bench | Where the supply current is read |
|---|---|
| `bias`, `vx_vy` | the operating point (Vy = vdd/2 for `vx_vy`) |
| `rx`, `zout`, `iz_ac` | an operating point ahead of the ac analysis, each `rx` instance through an ammeter of its own, the least of the three |
| `dc` | the least of its three points, Ix = -10, 0 and +10 uA |
| `step` | the transient's operating point at t = 0 |
| `startup` | the mean over 50 to 60 us after the start of the ramp; a dead block prints `alpha` = 0 |

On the schematic at tt, 27 C, 1.5 V and Io = 20 uA the share is 0.96 at the operating point and 0.90
at the ends of the `dc` sweep. The stuck block draws about a quarter. `tests/test_dead_state.py`
runs every bench on a stand-in cell (`tests/cases/standin_cccii_p.spice`) drawing 0.49, 0.51 and 0.6
of the designed current and requires the first to fail and the others to pass, and it checks that
a dead instance of `rx` in any of its three places, and a starved end of the `dc` sweep at either
end, fail too. It also holds the conveyor in its second dc state and requires every bench to fail
there. A `.nodeset` of `pb` at `vdd` with MSW removed does not hold that state at dc: at tt, 27 C,
1.5 V the leakage of MRN2 keeps `rna` at 0.19 V, MB2C conducts and takes `pbd` under `d1`, so the
search ends in the live state. The test therefore removes MB2C with MSW, which leaves no dc path
out of `pbd`, and every bench reads a share of 0.25 and fails.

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
budget of the sizing is 153.0 uA with Iq = Io and 166.2 uA with Iq at the 1.33 Io that the bias rows
allow, within the 170 uA that leaves 30 uA under the specification's limit.

## Operating points

`python -m crocus.cccii.operating docs/headroom.md` runs 225 ngspice operating points of the
schematic: the 45 points at Io = 2, 20 and 50 uA, and at Io = 20 uA with Ix = -20 and +20 uA, which
moves Iq of each side by 10 uA. The table that it writes, Operating points of cccii_p, gives I101, I103 and Iq against
their designed values, the systematic offset, the supply current, the least saturation margin with
its device, and the DC gain of the two output cascode amplifiers.

| Figure | Least | Greatest |
|---|---|---|
| I101 / Io | 0.879 (fs, -40 C, 1.35 V, 2 uA) | 0.976 (ss, 125 C, 1.95 V, 50 uA) |
| I103 / Io | 0.893 (ss, -40 C, 1.35 V, 2 uA) | 1.056 (fs, 125 C, 1.95 V, 2 uA) |
| Iq / Io | 0.889 (fs, -40 C, 1.35 V, 2 uA) | 1.000 (ff, 125 C, 1.95 V, 2 uA) |
| Vx - Vy at Io = 20 uA | -1.06 mV (fs, 125 C, 1.95 V) | -0.13 mV (tt, -40 C, 1.35 V) |
| Vx - Vy at Io = 2 and 50 uA | -2.46 mV (fs, 125 C, 1.95 V, 2 uA) | -0.11 mV (tt, -40 C, 1.5 V, 50 uA) |
| Supply at Io = 20 uA | 144.2 uA (fs, -40 C, 1.35 V) | 153.5 uA (sf, 125 C, 1.95 V) |
| Gain of AQ | 32 (sf, -40 C, 1.35 V, 50 uA) | 2173 (fs, -40 C, 1.95 V, 20 uA) |
| Gain of AM | 101 (fs, 125 C, 1.35 V, 50 uA) | 1618 (sf, 27 C, 1.95 V, 20 uA) |

These figures are those of the table as written for the sizes of the layout (the fingers as drawn,
AR's tail at Io/8, CB, the start-up devices with MSN on `pb`, and the wider z mirror amplifiers). The systematic offset stays within the 3 mV budget at every point and every Io.

Not every device is saturated at every point. In 73 of the 135 rows one device of an amplifier is
not, and no device of the signal path is:

- A3's pair devices, in 34 rows, at 125 C and at fs and ff at 27 C. This is A3 at the top of its
  output range while M103 leaks (see Translinear loop).
- A1's tail A1T, in 28 rows, 25 of them at Io = 50 uA, and AP's pair device APB in 11 rows, 10 of
  them at Io = 20 and 50 uA. At 12.5 uA of tail current the long pairs leave the tail too little.
  The amplifiers still hold their nodes with less gain.

With Iq moved by 10 uA either way the z mirrors keep 11 mV of saturation margin at the least (fs,
-40 C, 1.35 V, Ix = -20 uA). The supply current by branch is in Operating points of cccii_p.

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

The layout is drawn from the same sizes and nets that write the schematic, so a change in
`crocus/cccii/sizing.py` or in the device list reaches both. `crocus/cccii/floorplan.py` sets which
devices share a row and draws each row, `crocus/cccii/placement.py` stacks the rows, draws their
rings and lays the bus, `crocus/cccii/capacitors.py` places the capacitors, and
`crocus/cccii/layout.py` puts them together, draws a conveyor once a write and writes its files. Every device is drawn in
rows of the primitive library (layout primitives manual, section Rows, mirrors and the pair): a row
holds fingers of one type, width and length on shared diffusion, with its source and drain straps
in met1 and its gate on a poly bar, and each row sits in a guard ring of its own. The rows are
stacked in one column on the placement grid. A met2 bus at the left holds a column for every net
that reaches more than one strap, every port, every body and every capacitor plate, and each strap
runs out in met1 to its column. The bus lies inside every ring, so no strap crosses a ring. The
rings reach their body net through a via where its bus column crosses the ring's met1. The pins
`vdd vss y x z ib` are met3 wires from the bus to the left edge. They and the met3 wires of the
capacitors lie on the tracks of the met3 routing grid, counted from the lower edge of the cell, which
the rings of the bottom row set.

| Rows, bottom up | Devices | Finger (um) | Order |
|---|---|---|---|
| n bias | MB0, MB1, MB2 | 2.5 | common centroid |
| n sinks of the drain levels | MRP2, MRN4 | 1.25 | a unit each |
| bias cascode, rna follower, rna diode | MB2C; MRN3; MRN1 | 5; 5; 0.5 | |
| start-up sinks | MSDK, MSK | 0.5 | a unit each |
| AR: tail, pair, load | ART; ARA, ARB; ARLA, ARLB | 0.625; 0.5; 2 | load common centroid |
| p bias | MB3, MB4, MRP4, MRN2, MSD | 10 | MB3 and MB4 centred, the rest at the sides |
| rpa diode and follower | MRP1; MRP3 (own n-well at `vrp`) | 2; 5 | |
| start-up switch | MSW | 1 | |
| n z mirror in an outer ring | MZN3 below MZN1, MZN2 | 5; 10 | common centroid |
| AM second stage and its source | AMS; AMI | 2; 10 | |
| n loads of AM, AN, A3 | AMLA/B, ANLA/B, A3LA/B | 2, 1, 1 | common centroid |
| p tails of AM, AN, A3 | AMT, ANT, A3T | 10 | a unit each |
| p pairs of AM, AN, A3 | AMA/B, ANA/B, A3A/B | 2, 1, 1 | one finger a device |
| p loop pair, n-well at `y` | M103, M104 | 5 | common centroid |
| n loop pair, isolated p-well at `y` | M101, M102 | 5 | common centroid |
| A1 pair, n tails of A1, AP, AQ, AP and AQ pairs | A1A/B; A1T, APT, AQT; APA/B, AQA/B | 0.5; 1.25; 0.5, 1 | pairs one finger a device |
| p loads of A1, AP, AQ | A1LA/B, APLA/B, AQLA/B | 4, 2, 4 | common centroid |
| AQ sink and second stage | AQI; AQS | 1.25; 4 | |
| p z mirror in an outer ring | MZP1, MZP2 below MZP3 | 10; 5 | common centroid |

Each amplifier's tail and second stage sit next to its pair, so that the cascode gates `vcp` and
`vcn` and the tails stay short. An earlier floorplan with every n tail in one row at the bottom put
73 fF of wiring on `vcp`, which alone made the AQ loop ring by 12 % on the schematic.

A device's width is split into fingers of the row's finger width, in units of two fingers around
a drain. A mirror row lays its units as a palindrome, so every device of it has its gate centroid
on the row's centre. The loop pairs break their diffusion wherever the source changes between y and
x. The amplifier input pairs are of the least width that the kit draws at their length, so each
device is one finger and the two centroids lie one gate pitch apart. Each end of a row has a
dummy finger with its gate, drain and source on the net of the end column, which LVS drops. The
eight MIM capacitors (layout primitives manual, section cap_mim) stand right of the rows beside
them, their bottom plates joined to the bus by met3 wires and their top plates by met4 and a via3
onto a met3 wire. Nets whose spans on the bus do not meet share a met2 track, and each net takes the
track where it runs beside other signals least, with the rails and bias nets as neighbours of any.

Every inner net of the schematic carries a text label in the top cell, on the label purpose of met1
(68/5) in the middle of the net's first met1 strap, with no pin under it, so the LEF does not change.
Magic names a net after such a label, so the benches' probes and seeds find `d1`, `vgp` and the rest
in the extraction even where a planted layout fault keeps LVS from matching the nets to the
schematic. A copy of the layout with the strap of `d1` in the p bias row left out, extracted through
`signoff run --only pex`, kept the names of all 37 inner nets with the labels and of none without.
`tests/test_inner_labels.py` holds one label for every inner net, each on a drawn shape of its metal.

The cell `cccii_p_k2` is the same generator with the z output devices (MZP2, MZP3, MZN2 and MZN3)
twice as wide, which gives Iz = 2 Ix. Its schematic is written from the same sizes, and it is judged
by drc, lvs and pex only. Any whole ratio is drawn by `python -m crocus.cccii.layout --k K FOLDER`.

![Layout of cccii_p](cccii_p.png)

The picture is drawn from the built GDS by `scripts/layout_picture.py build/gds/cccii_p.gds
docs/cccii_p.png`.

## Extraction

`make extracted` asks `signoff extract` for Magic's netlists of the conveyor, with resistance and
with capacitance only, each on a configuration of its own in `build/pex/`, and reduces each with
`crocus/extraction.py`. The sign-off names the result with capacitance only as the conveyor's
`extracted` netlist, and the tests compare the result with resistance against Magic's.

### Reduction

Magic's netlist with resistance holds an instance for every drawn finger (302, dummies included),
1,555 capacitors and 51,556 resistors, after signoff's own exact reduction, most of them a dense mesh
among the tap contacts of the rings. `crocus/extraction.py` makes the netlist that is simulated:

- the fingers of one device (same model, size and nets) become one instance with `m` and `mult`
  equal to their count, as in the schematic, and the nodes that they reach on each terminal are
  joined into one;
- dummies, whose drain, gate and source are on one net, are dropped, as LVS drops them;
- the devices of the z mirrors (gates `vgn` and `vgp`) keep an instance for every finger, because
  joining their source nodes moved the current gain by 0.8 to 1.1 % (below);
- each net's resistor network is reduced exactly onto the nodes that a device, a port or a probe
  still touches, so the met1 of every ring, the bus columns, the straps and the wires remain as the
  resistance that the devices see, and no net is lumped;
- a resistor of the reduced network is dropped only where it carries less than 1e-4 of the current
  between its ends;
- each end of a capacitor on an eliminated node moves to the kept node of the same net that is
  nearest by resistance, so no capacitance is lost.

The result has 95 instances, about 4,700 resistors and 1,200 capacitors. The netlist with
capacitance only goes through the same merging of fingers and dropping of dummies, which leaves 75
instances and all 436 capacitors. On the first layout it read the same figures as Magic's (Iz/Ix
0.99948 against 0.99948 at ss, -40 C, 1.35 V, Vx - Vy -1.1792 against -1.1783 mV at fs, 125 C,
1.35 V) at a third of the cost.

`tests/test_extraction_reference.py` runs every dc bench at Io = 50 uA, 1.95 V and 125 C and the
`step` bench at Io = 2 uA on both netlists with resistance, and on two reductions that lump every
piece of `x` or of `vss` into one node, which must fall outside the bounds. Magic's netlist is
started from the operating point of the reduction (a `.nodeset` of every inner net), because its
own search ended in the transient fallback at some points, whose answer was 2 % off in the current
gain, and a run that needs the fallback fails the comparison. The figures below were printed by
`python -m crocus.cccii.compare` on the layout as committed, at tt.

| Figure | Bound | Magic | Reduction | `x` lumped | `vss` lumped |
|---|---|---|---|---|---|
| `alpha` | 0.0005 | 0.99688 | 0.99688 | 0.99685 | 0.99911, outside |
| `vos_mv` | 0.05 mV | -0.459 | -0.471 | -0.315, outside | -0.473 |
| `idd_ua` | 0.5 % | 377.9 | 379.0 | 382.1, outside | 377.8 |
| `i101_ratio` | 0.01 | 0.9940 | 0.9975 | 0.9975 | 0.9990 |
| `i103_ratio` | 0.01 | 0.9994 | 1.0036 | 1.0036 | 1.0050 |
| `iq_ratio` | 0.01 | 1.0029 | 1.0066 | 1.0032 | 1.0082 |
| `beta` | 0.001 | 0.99965 | 0.99966 | 0.99971 | 0.99965 |
| `range_pct` | 1 | 51.26 | 51.25 | 51.16 | 51.67 |
| `ring_pct`, six responses | 0.5 | 0.098, 0.121, 0, 0.036, 0.063, 0.012 | 0.076, 0.071, 0.100, 0.0005, 0.040, 0.007 | | |

The lumped `x` wiring, which carries Iq from M102 to M104, moves Vx - Vy by 0.14 mV and the supply
current by 1.1 %. The lumped `vss` column moves the current gain by 0.22 %.

### Resistances that move the current gain

At Io = 50 uA, 1.95 V and 125 C (tt), Magic's netlist with resistance puts the source nodes of the
devices on `vss` up to 14.3 mV above the port and those on `vdd` up to 12.8 mV below it, most of it
along the 0.28 um met2 columns. What moved the current gain was not the drop itself but its share
among the fingers of the z mirrors. In the first layout neighbouring units shared their source
columns, and each end column of a row served one finger of the input device (MZN1, MZP1) where the
inner columns served two. The drop to the sources of MZN1 was then 0.93 mV smaller than that of MZN2
(averages over their fingers, 6.93 against 7.86 mV), and that of MZP1 0.38 mV smaller than that of
MZP2, and Iz/Ix read 0.9886 against 0.99997 with the fingers joined. At tt, 27 C, 1.5 V and Io = 20 uA the loss
was 0.8 % (0.9921 against 0.99997).

The z mirror rows now draw every unit on a diffusion of its own (`apart` in the floorplan), so
every source column serves one finger. The difference of the mean source drops fell to 0.24 mV (n)
and 0.13 mV (p) at the same point, and Iz/Ix rose to 0.99688 there and to 0.9979 at tt, 27 C, 1.5 V
on the reduction. The rows of the z mirrors grew by the diffusion breaks. The outline of `cccii_p`
did not change (24,295 um2), and that of `cccii_p_k2` grew from 26,602 to 29,523 um2.

### Cost of a run

Seconds of processor time of one run at tt, 27 C, 1.5 V, from `scripts/profile_benches.py` on the
first layout, while a sign-off ran beside it on the same machine. Every netlist is solved with KLU and
one thread, as the sign-off sets them (`[spice]` of `signoff/cccii_p.toml`).

| Bench | Schematic | Magic, capacitance only | Capacitance only, merged | Magic, with resistance | Reduction with resistance |
|---|---|---|---|---|---|
| `rx` (three instances) | 1.96 | 19.17 | 1.38 | | 13.73 |
| `iz_dc` | 0.73 | 2.74 | 0.95 | | 3.07 |
| `iz_ac` | 0.47 | 2.22 | | | 2.16 |
| `zout` | 0.59 | 1.94 | | | 1.67 |
| `offset` | 0.53 | 2.03 | 0.58 | 32.2 | 1.40 |
| `supply` | 0.57 | 2.08 | | 31.2 | 1.54 |
| `vx_vy` | 3.05 | 4.77 | | | 4.42 |
| `bias` | 0.65 | 2.00 | | | 1.60 |
| `step` | 2.32 | 10.89 | 2.27 | | 19.07 |
| instances | 75 | 302 | 75 | 302 | 95 |

The specification asks for about 4,400 runs, 1,935 of `iz_dc` and 1,890 of `offset` among them, so
those two benches set the cost. One `step` run on Magic's netlist with resistance took 196 s of wall
time at 125 C, 1.95 V and Io = 2 uA. On the reduction with resistance an operating point is found by
gmin stepping, 1,800 to 1,900 Newton iterations whose factorisation of the dense ring meshes costs
about 1 ms each, against tens of iterations from a good starting point. The sign-off of the first
layout on the reduction with resistance (working tree, 2026-12-25) took 2,852 s on eight cores and
19,392 s of user time, its `spec` check 2,736 s. It met every binding row but two:
`current_gain_mismatch` read 0.9398 at ss, -40 C, 1.35 V, and `stability` 16.8 % at fs, Io = 50 uA,
-40 C, 1.35 V. The second is a slow drift of `vgp` (85 mV in 6 us) after the operating point, and
Magic's netlist with resistance, started from the same point, gives 17.2 %. The schematic and the
netlist with capacitance only read under 0.06 % there. The other figures of that run were not kept,
because the next sign-off empties its folder.

Attempts to bring the sign-off with resistance within 60 minutes on two cores:

| Attempt | Figure |
|---|---|
| Magic's netlist with resistance as extracted, KLU, one thread | 32 s an `offset` run, about 39 core-hours for the rows |
| reduction with every device merged (75 instances, 2,400 resistors) | 0.9 to 2.0 s an `offset` run, but Iz/Ix 0.8 to 1.1 % above Magic's netlist, so refused |
| reduction with the z mirror fingers kept (95 instances, 4,600 resistors) | 328 core-minutes for the whole sign-off, two rows missed |
| `.nodeset` of every inner net, fitted over vdd, ln Io and temperature, the control block setting the temperature and reloading | the search converged directly at 4 of 7 points (1.1 to 1.2 s a run there, against 1.3 to 2.8 s without), not at the others; not kept |

So the sign-off judges the netlist with capacitance only, fingers merged, and the open row
`cccii_p:pex:parasitics` holds the resistance. `cccii_p_k2` is extracted with resistance by the
`pex` check and judged by drc, lvs and pex only.

## Measured after extraction

### Sign-off of the bus on the routing grids, on two cores

`.ci/run` on a fresh clone of commit 7afd3ce (2026-12-26, all on two cores, `taskset -c 0,1`) took
3,253 s of wall time and 96.5 core-minutes (5,556 s user, 232 s system), within the 60 minutes and
110 core-minutes of the budget. `make test` took 662 s (1,531 passed, 4 listed misses), the spec
check 2,375 s and the faults 158 s. The spec check alone is over its 45 core-minutes, about 77 by
the profile of section Convergence. Every row was met on the netlist with capacitance only,
fingers merged, drc, lvs and pex passed on all 23 cells, and the four faults were caught.

| Row | Limit | Worst | At |
|---|---|---|---|
| `rx_ratio` | at least 3 | 17.37 | fs, 125 C, 1.35 V |
| `current_gain` | 0.95 to 1.05 | 1.0028 | ss, -40 C, 1.35 V |
| `rz` | at least 5 MOhm | 189.3 MOhm | sf, -40 C, 1.35 V |
| `bandwidth` | at least 20 MHz | 28.94 MHz | fs, 125 C, 1.35 V |
| `offset` | -10 to +10 mV, 3 sigma | -5.07 mV | fs, 125 C, 1.95 V |
| `supply_current` | at most 200 uA | 153.5 uA | sf, 125 C, 1.95 V |
| `current_gain_io_ends` | 0.95 to 1.05 | 0.9930 (a fallback answer; gmin stepping gives 1.0005) | ff, -40 C, 1.35 V, 2 uA |
| `offset_io_ends` | -10 to +10 mV | -2.46 mV | fs, 125 C, 1.95 V, 2 uA |
| `bias_i101` | 0.75 to 1.33 | 0.866 | ss, -40 C, 1.35 V, 2 uA |
| `bias_i103` | 0.75 to 1.33 | 0.892 | ff, -40 C, 1.35 V, 2 uA |
| `bias_iq` | 0.75 to 1.33 | 0.871 | ss, -40 C, 1.35 V, 2 uA |
| `current_gain_mismatch` | 0.95 to 1.05, 3 sigma | 0.9695 to 1.0316 | sf, -40 C, 1.35 V and ss, -40 C, 1.35 V |
| `stability` | at most 5 % | 0.21 % | sf, 125 C, 1.95 V, 2 uA |
| `startup` | 0.95 to 1.05 | 1.0029 | ss, -40 C, 1.35 V, 20 uA |
| `voltage_gain` (stretch) | at least 0.97 | 0.9951 | sf, -40 C, 1.35 V |
| `linear_range` (stretch) | at least 60 % | 11.7 %, missed | sf, -40 C, 1.35 V |
| `rx_io20` (datasheet) | | 0.934 to 1.300 kOhm | |
| `area` (datasheet) | | 23,861 um2 | |

The transient fallback answered 31 of the 1,935 runs of `iz_dc` and 5 of the 1,890 of `offset`.
Run again under gmin stepping, 34 of those 36 converged without the fallback, and their `alpha`
lay up to 1.1 % from the fallback's. None of them lies at the worst points of
`current_gain_mismatch` (sf and ss, -40 C), whose figures are unchanged with the gmin answers in
place. The worst of `current_gain_io_ends` is one of them. The spread of `current_gain_mismatch`
moved from 0.9737 to 1.0279 (the run of 2d9b7ab) to 0.9695 to 1.0316: the bus moved, the extracted
devices came out in another order, and so drew other samples.

### Sign-off with the start-up on pb and the wider z mirror amplifiers

`.ci/run` on a fresh clone of commit 40df6ca (2026-12-25, 3,164 s of wall time on eight cores
shared with other simulations, 198 core-minutes, over the budget of 110, of which the `spec` check
took 1,938 s, with itl2 = 2000) judged
every row on the netlist with capacitance only, fingers merged, at the 45 points. Every row of the
specification was met, drc, lvs and pex passed on all 23 cells, and three of the four faults were
caught. The fourth, `no_startup`, voided the runs at the points where the block stayed dead, which
`signoff` does not count as a catch; the `startup` bench has printed `alpha` = 0 for a dead block
since (see Dead-state guard of the benches).

| Row | Limit | Worst | At |
|---|---|---|---|
| `rx_ratio` | at least 3 | 17.37 | fs, 125 C, 1.35 V |
| `current_gain` | 0.95 to 1.05 | 1.0028 | ss, -40 C, 1.35 V |
| `rz` | at least 5 MOhm | 189.3 MOhm | sf, -40 C, 1.35 V |
| `bandwidth` | at least 20 MHz | 28.97 MHz | fs, 125 C, 1.35 V |
| `offset` | -10 to +10 mV, 3 sigma | -4.88 mV | fs, 125 C, 1.95 V |
| `supply_current` | at most 200 uA | 153.5 uA | sf, 125 C, 1.95 V |
| `current_gain_io_ends` | 0.95 to 1.05 | 1.0046 | tt, -40 C, 1.35 V, 50 uA |
| `offset_io_ends` | -10 to +10 mV | -2.46 mV | fs, 125 C, 1.95 V, 2 uA |
| `bias_i101` | 0.75 to 1.33 | 0.866 | ss, -40 C, 1.35 V, 2 uA |
| `bias_i103` | 0.75 to 1.33 | 0.892 | ff, -40 C, 1.35 V, 2 uA |
| `bias_iq` | 0.75 to 1.33 | 0.871 | ss, -40 C, 1.35 V, 2 uA |
| `current_gain_mismatch` | 0.95 to 1.05, 3 sigma | 1.0279 | ss, -40 C, 1.35 V |
| `stability` | at most 5 % | 0.32 % | ff, -40 C, 1.5 V, 2 uA |
| `startup` | 0.95 to 1.05 | 1.0029 | ss, -40 C, 1.35 V, 20 uA |
| `voltage_gain` (stretch) | at least 0.97 | 0.9951 | sf, -40 C, 1.35 V |
| `linear_range` (stretch) | at least 60 % | 11.7 %, missed | sf, -40 C, 1.35 V |
| `rx_io20` (datasheet) | | 0.934 to 1.300 kOhm | |
| `area` (datasheet) | | 23,707 um2 | |

The z mirror amplifiers took the lower end of `current_gain_mismatch` from 0.9542 (the run of
68b2fba) to above 0.97, and the row's worst end is now the upper one. The rings on tracks took the
outline from 24,295 to 23,707 um2.

### Sign-off of the layout with the z mirror units apart

`.ci/run` on a fresh clone of commit 68b2fba (2026-12-25, 982 s on eight cores, of which the
`spec` check took 395 s) judged every row on the netlist with capacitance only, fingers merged, at
the 45 points and ended in `SIGNOFF PASS` for `cccii_p`, with drc, lvs and pex clean on all 23
cells and the three faults caught. An earlier `signoff run` on the working tree of the same
sources, before the `startup` bench was listed, gave the same figures in every other row. The
column with resistance is the run of the first layout on the reduction with resistance (section
Extraction), of which only the misses and the stretch rows were kept.

| Row | Limit | Capacitance only, units apart | At | With resistance, first layout |
|---|---|---|---|---|
| `rx_ratio` | at least 3 | 17.38 | fs, 125 C, 1.35 V | met |
| `current_gain` | 0.95 to 1.05 | 0.9992 | sf, -40 C, 1.35 V | met |
| `rz` | at least 5 MOhm | 98.1 MOhm | sf, -40 C, 1.35 V | met |
| `bandwidth` | at least 20 MHz | 25.92 MHz | fs, 125 C, 1.35 V | met |
| `offset` | -10 to +10 mV, 3 sigma | -5.14 mV | fs, 125 C, 1.35 V | met |
| `supply_current` | at most 200 uA | 153.3 uA | sf, 125 C, 1.95 V | met |
| `current_gain_io_ends` | 0.95 to 1.05 | 1.0023 | ss, -40 C, 1.35 V, 50 uA | met |
| `offset_io_ends` | -10 to +10 mV | -2.49 mV | fs, 125 C, 1.95 V, 2 uA | met |
| `bias_i101` | 0.75 to 1.33 | 0.866 | ss, -40 C, 1.35 V, 2 uA | met |
| `bias_i103` | 0.75 to 1.33 | 0.892 | ff, -40 C, 1.35 V, 2 uA | met |
| `bias_iq` | 0.75 to 1.33 | 0.872 | ss, -40 C, 1.35 V, 2 uA | met |
| `current_gain_mismatch` | 0.95 to 1.05, 3 sigma | 0.9542 | ss, -40 C, 1.35 V | 0.9398, missed |
| `stability` | at most 5 % | 0.18 % | sf, 125 C, 1.35 V, 2 uA | 16.8 % at fs, -40 C, 1.35 V, 50 uA, missed |
| `voltage_gain` (stretch) | at least 0.97 | 0.9952 | sf, -40 C, 1.35 V | 0.9938 |
| `linear_range` (stretch) | at least 60 % | 10.9 %, missed | sf, -40 C, 1.35 V | 9.9 %, missed |
| `rx_io20` (datasheet) | | 0.932 to 1.294 kOhm | | 0.960 to 1.322 kOhm |
| `startup` | 0.95 to 1.05 | 0.9992 | sf, -40 C, 1.35 V, 20 uA | not run |
| `area` (datasheet) | | 24,295 um2 | | 24,295 um2 |

The `startup` row read 0.9992 to 1.0002 at its 60 points, the least at sf, -40 C, 1.35 V,
Io = 20 uA. Of the operating points of that sign-off, 1 of 45 of `rx` and 22 of 45 of `vx_vy` were
found by the transient fallback, and none of the other benches'.

### Earlier runs

`.ci/run` on a fresh clone of commit a1dc8b4 (2026-12-25, 39 min 30 s on eight cores, of which the
`spec` check took 34 min 10 s) judged every row on the extracted netlist of the layout at the 45
points and ended in `SIGNOFF PASS` for `cccii_p`. drc, lvs and pex passed on `cccii_p`,
`cccii_p_k2` and the 21 cells of the library, the LEF passed and equals the one built, and the
three faults were caught, `cut_guard_ring` by the ring check on the conveyor's n z mirror. Every
binding row is met. An earlier `make signoff` on the sources of commit 1ac449a, whose circuit and
layout are those of a1dc8b4, gave the same figure in every row. The column before it is the run of
commit 1f8865d, before CB and the start-up devices (see Compensation and Start-up), and the
schematic column is the run of commit a215e0e, before the fingers of the sizing were set to those
drawn and before the compensation was changed.

| Row | Limit | Worst after extraction (a1dc8b4) | At | After extraction (1f8865d) | Schematic (a215e0e) |
|---|---|---|---|---|---|
| `rx_ratio` | at least 3 | 17.38 | fs, 125 C, 1.35 V | 17.38 | 17.63 |
| `current_gain` | 0.95 to 1.05 | 1.0057 | ff, -40 C, 1.35 V | 1.0035 | 0.9976 |
| `rz` | at least 5 MOhm | 98.1 MOhm | sf, -40 C, 1.35 V | 98.1 MOhm | 82.3 MOhm |
| `bandwidth` | at least 20 MHz | 26.45 MHz | fs, 125 C, 1.35 V | 26.1 MHz | 29.4 MHz |
| `offset` | -10 to +10 mV, 3 sigma | -6.21 mV | fs, 125 C, 1.35 V | -6.01 mV | 6.12 mV |
| `supply_current` | at most 200 uA | 153.3 uA | sf, 125 C, 1.95 V | 152.8 uA | 155.2 uA |
| `current_gain_io_ends` | 0.95 to 1.05 | 1.0023 | ss, -40 C, 1.35 V, 50 uA | 1.0023 | 0.9973 |
| `offset_io_ends` | -10 to +10 mV | -2.48 mV | fs, 125 C, 1.95 V, 2 uA | -2.48 mV | -2.06 mV |
| `bias_i101` | 0.75 to 1.33 | 0.866 | ss, -40 C, 1.35 V, 2 uA | 0.866 | 0.877 |
| `bias_i103` | 0.75 to 1.33 | 0.892 | ff, -40 C, 1.35 V, 2 uA | 0.892 | 0.893 |
| `bias_iq` | 0.75 to 1.33 | 0.872 | ss, -40 C, 1.35 V, 2 uA | 0.872 | 0.880 |
| `current_gain_mismatch` | 0.95 to 1.05, 3 sigma | 0.953 | ss, -40 C, 1.35 V | 0.957 | 0.962 to 1.042 |
| `stability` | at most 5 % | 0.30 % | sf, 125 C, 1.35 V, 2 uA | 6.3 %, missed at 1 point | 0.78 % |
| `voltage_gain` (stretch) | at least 0.97 | 0.9951 | sf, -40 C, 1.35 V | 0.9951 | 0.9985 |
| `linear_range` (stretch) | at least 60 % | 10.9 %, missed | sf, -40 C, 1.35 V | 10.9 %, missed | 11.4 % |
| `rx_io20` (datasheet) | | 0.932 to 1.294 kOhm | | 0.932 to 1.294 kOhm | 0.918 to 1.285 kOhm |
| `area` (datasheet) | | 24,295 um2 | | 23,344 um2 | |

CB brought the worst ring of the `step` bench from 6.3 % to 0.30 %, and at tt, 125 C, 1.95 V and
2 uA, the point of the old miss, the six responses are now at most 0.17 %. Against the run of
1f8865d the bandwidth rose by 1.3 %, the 3 sigma offset grew from -6.01 to -6.21 mV, the worst
current gain moved from 1.0035 to 1.0057, the supply current rose by the start-up's Io/40, and the
lower end of `current_gain_mismatch` fell from 0.957 to 0.953, which keeps 0.3 % of margin; its 40
samples at that point converged without the transient fallback. The area grew by the two rows of
the start-up devices and by CB.

`signoff` notes that some operating points converged only through ngspice's transient fallback:
in the logs of the run of a1dc8b4 (the same as in that of 1ac449a), 103 of the 1,935 runs of `iz_dc` (at ff, fs, tt and ss, none at ss,
-40 C, 1.35 V), 63 of 1,890 of `offset`, 14 of 45 of `rx`, 39 of 45 of `vx_vy`, 1 of 135 of `bias`
and 2 of 135 of `step`. See Convergence.

The one miss of `stability` in the run of 1f8865d was read in the notes of that run as a slow drift
of Vx; it was a ringing of AR's loop at 2.18 MHz (see Compensation).

The first extracted run, before the compensation was changed, missed `bandwidth` (18.0 MHz at fs,
125 C, 1.35 V, the response peaking), `stability` (100 % at Io = 2 uA at every corner) and
`bias_i103` (0.734, because the bench's copy of M103 then had 10 um fingers where the layout drew
5 um).

The `step` bench was also run once, outside the sign-off, on the netlist with resistance (48,570 resistors) of the
layout of commit 1ac449a at tt, 125 C, 1.95 V and Io = 2 uA: 40 min 2 s on one core, its operating
point found by the transient fallback, its six responses at most 0.12 %, against at most 0.17 % on
the netlist with capacitance only.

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

### Seeded operating points

Every bench but `startup` starts its operating-point search from a `.nodeset` of the nominal
schematic's operating point at the same corner, temperature, supply and Io. `make seeds` solves the
schematic once at the 45 points and Io = 2, 20 and 50 uA (135 operating points, about 65 s of
processor time) and writes the voltage of every inner net and of the ports `x` and `ib` into
`build/seeds/cccii_p.seeds` (`python -m crocus.cccii.seeds`). The sign-off runs each such bench as
the command `.venv/bin/python -S benches/seeded.py BENCH`, which writes the bench with the header and
netlist that `signoff` gives it and with the `.nodeset` of the run's point into the run's folder,
runs ngspice there and passes its output on. `rx` names its three instances with their own Io
(`--instance xdut2=2u` and so on), and each is seeded from its own row. The port nets of an
instance are seeded by position on its instance line, so `x` of `dc` and `x2` of `rx` are both
found. The script uses the standard library only and is started without the site packages (`-S`),
because through the pyenv shim that `python3` resolves to on this machine every start cost about
0.12 s of processor time, some 5 core-minutes over a spec check.

A seed only starts the search. The answer is the extracted netlist's own, and a search that does
not converge from the seed steps its sources as before. The schematic's nets are those that the
extraction names, because every inner net is labelled in the top cell (see Layout), and a net that
a planted fault removes is left unseeded by ngspice with a warning.

In the HSPICE compatibility mode of the kit every point of a dc sweep, and every `op`, is a new
search from the same seed. The fourth review expected the ends of the `dc` sweep at Io = 2 uA
(Ix = -10 and +10 uA) to lie out of reach of a seed at Ix = 0, because `vgp` and `vgn` move by 60
to 80 mV there. At four points of the schematic (tt, 27 C, 1.5 V, ss and ff, -40 C, 1.35 V and fs,
125 C, 1.95 V) the inner net that moves most moves by 117 to 338 mV (`vcp` at fs), and yet the
seeded search on the reduction with resistance converged directly at both ends at all 45
points, in 19 to 22 Newton iterations for the two ends together, with the current gain of the
stepped search to 2e-7. So the sweep takes no seed of its own, and `tests/test_seeds.py` holds the
point of the review's worst figure (ff, -40 C, 1.35 V, 2 uA) free of stepping. The count of
stepped searches below is what would show a point out of reach.

| Run (one thread) | Cold start | Seeded |
|---|---|---|
| `op`, reduction with resistance, ss, -40 C, 1.35 V, 20 uA | 6,719 Newton iterations, 5.1 s | 8 iterations, 0.45 s |
| `dc` ends, reduction with resistance, ff, -40 C, 1.35 V, 2 uA | 24,681 iterations, 21.9 s | 19 iterations, 0.42 s |
| `op` with every net of the seed 0.3 V off, alternately up and down, tt, 27 C, 1.5 V, 2 uA | 5,225 iterations (source stepping), 3.9 s, Vx - Vy -0.345777 mV | 7 iterations, 0.47 s, Vx - Vy -0.345777 mV |

`python -m crocus.searches build/signoff/cccii_p` counts, from the sign-off's own logs, the runs of
each bench that stepped gmin or the sources and those that ended in the transient fallback. In the
two-core `.ci/run` of commit 5ebafdf (netlist with capacitance only, seeded), none of the 2,445 runs
stepped or fell back, and the same held in that of 6b15dd2:

| Bench | Runs | Stepped | Transient fallback |
|---|---|---|---|
| `bias` | 135 | 0 | 0 |
| `dc` | 1,935 | 0 | 0 |
| `iz_ac` | 45 | 0 | 0 |
| `rx` | 45 | 0 | 0 |
| `startup` | 60 | 0 | 0 |
| `step` | 135 | 0 | 0 |
| `vx_vy` | 45 | 0 | 0 |
| `zout` | 45 | 0 | 0 |

`startup` searches no operating point (its transient starts from zero with `uic`), and it takes no
seed, because it has to find the dead state where the block has one. The spec check of that run
took 939 s on two cores and that of 6b15dd2 875 s, against 2,687 s stepped in the two-core
`.ci/run` of e4039f5. The whole `.ci/run` of 6b15dd2 took 38.7 core-minutes, against 93.6. The
worst figure of every row but `stability` (whose time step changed) equals that of the stepped
`.ci/run` of 7afd3ce to the digits given in section Sign-off of the bus on the routing grids, on two
cores, except `current_gain_io_ends`, whose worst there came from the transient fallback (0.9930 at
ff, -40 C, 1.35 V, 2 uA). Seeded, that row reads 0.99992 to 1.0046. `stability` reads 0.33 % at
worst (tt, 125 C, 1.35 V, 2 uA), against 0.21 % at 1 ns. With no search stepped or fallen back,
`cccii_p:spec:convergence` has left `signoff/pending`.

### Time step of the step bench

`step` runs its transient at 2 ns, the largest step whose six `ring_pct` values lie within 0.5 points
of a run at 1 ns. At 2.5 ns the response of Iz to the step of Vz at tt, 27 C, 1.95 V, 50 uA read
0.99 % against 0.03 % at 1 ns on the netlist with capacitance only, and on the reduction with
resistance 4 ns read 2.2 points off at sf, 125 C, 1.95 V, 2 uA. Over the 135 points of the bench on
capacitance only, 2 ns reads at most 0.29 points from 1 ns (ss, -40 C, 1.35 V, 2 uA), and on the
reduction with resistance at most 0.11 at sf, 125 C, 1.95 V, 2 uA, fs, -40 C, 1.35 V, 50 uA and tt,
27 C, 1.5 V, 20 uA. A run takes about half the processor time of one at 1 ns.
`tests/test_step_time.py` holds the bench as committed within 0.5 points of 1 ns at four points on
capacitance only and one with resistance.

### Before the seeds

The circuit holds seven amplifier loops, and ngspice does not always find its operating point
directly. `signoff` runs ngspice in its HSPICE compatibility mode, where every point of a dc sweep is
a new search, and a search that fails goes on to the transient fallback, whose answer was seen 1 to
4 % off in the current gain. At ff, -40 C, 1.5 V, 13 of 40 mismatch samples of `iz_dc` needed the
fallback with reltol = 1e-4, and their current gain spread to 0.950 to 1.050 (3 sigma). With
reltol = 1e-5 the same samples spread to 0.979 to 1.025, so every sign-off and every run of the
project's scripts sets reltol = 1e-5 (`[spice]` of `signoff/cccii_p.toml`, `crocus/spice.py`).
Within the 40 samples of that point a fallback answer differed from a direct one of the same sample
by up to 1.3 %, which the 3 sigma margin of `current_gain_mismatch` (0.8 %) does not fully cover.

In the `.ci/run` of 68b2fba the fallback still served 22 of the 45 runs of `vx_vy` and 1 of `rx`.
`vx_vy` swept Vy from 0 to vdd in 60 dc steps, and each step was a new search, which failed gmin
and source stepping at Vy = 0 and, at some points, at other steps. Raising
ngspice's iteration limit of a sweep step (itl2 = 500) left one of 45 on the fallback (ff, 27 C,
1.95 V). The bench now ramps Vy instead: from the operating point at vdd/2 down to 0 in 10 us, then
up to vdd in 100 us, and reads dVx/dVy from the rising part, so only the operating point at vdd/2 is
searched. Over the 45 points (`signoff sim signoff/cccii_p.toml vx_vy` on the extraction with
capacitance only) no run needed the fallback, a run took 1.1 s of CPU against 6 s for the sweep,
`beta` agreed with the sweep of the `.ci/run` of 68b2fba within 0.0006, and `range_pct` read 0.7 to
2.5 points higher, because the sweep's 60 steps cut the edges of the range short. The ramp is slow
enough to stand for a dc sweep: four times slower (400 us) it moves `beta` by under 1e-4 and
`range_pct` by under 0.12 points at sf, -40 C, 1.35 V and tt, 27 C, 1.5 V, and a time step of 0.1 us
in place of 0.5 us by under 0.17 points.

The same `.ci/run` with ngspice's default of 50 iterations a gmin or source step (itl2) left one
operating point of `rx` on the fallback (ss, -40 C, 1.35 V, where the guard read 0.57 of the
designed current in the fallback's answer against 0.93 in the direct one) and two mismatch samples
of `iz_dc`, whose fallback answers lay 0.3 % off in the current gain. itl2 = 2000 cleared those.
The `.ci/run` of 40df6ca used it.
The `.ci/run` of commit 40df6ca, with the start-up on `pb` and the wider amplifiers, still found 4 of
the 1,935 runs of `iz_dc` and 1 of the 1,890 of `offset` (all mismatch samples at 1.95 V, at -40
and 27 C) through the fallback, and none of the other benches' 555 runs. On three of them itl2 = 4000
converged directly, at 10 to 26 s a run against 6 to 16 s, and moved the current gain of the two
`iz_dc` samples by 0.17 and 0.18 % from the fallback's answer. That setting was not taken. The `.ci/run` of 40df6ca took 198 core-minutes
in all, against 61 for that of b994684 and a budget of 110, because a run that needs the limit
spends it on every gmin step that does not converge. The `.ci/run` of commit 19df6f8 put the
sign-off back at ngspice's default of 50 and took 71 core-minutes, but the fallback then served
420 of the 4,380 runs (220 of `iz_dc`, 158 of `offset`, 15 of `rx`, 10 of `step` and 17 of the
other benches together), and in four of them its answer was a dead state that the benches' guard
voided, so five rows could not be judged. The sign-off therefore keeps itl2 = 2000, as do the
project's own runs (`crocus/spice.py`), under which the comparison of the extractions and the fit
of the Verilog-A model find their operating points directly (under the default the fit took the
fallback in 3 of its 15 runs and read 4.1 uA for `idd0` against 1.2 uA). The cost of the sign-off
was then over its budget, and `cccii_p:spec:convergence` stayed open. Operating points that converge
directly under the default limit, by `.nodeset` or by a circuit with one dc state, are the way to
bring both down.


### Why no operating point converges directly, and source stepping

In the `.ci/run` of 2d9b7ab every one of the 4,380 runs that searches an operating point (all
benches but `startup`) failed the plain Newton search from ngspice's cold start and needed gmin
stepping: dynamic gmin stepping failed and true gmin stepping finished, 32,211 Newton iterations
for one `offset` run at ff, -40 C, 1.95 V (sample 10) against 9 to 13 from near the answer. A study
of copies of those runs (2026-12-26) found:

- The Jacobian at the answer is sound: dumped with `mdump` (387 equations), its condition number
  is 1.4e7, and no node floats. Plain Newton converges in 9 to 11 iterations from a `.nodeset` of
  every inner node within 50 mV of the answer, and fails from one 100 mV off in alternating
  directions. KLU's note of a singular matrix at the first iteration comes from a pivot order kept
  from an earlier matrix, which ngspice then factors again.
- The trouble lies on the way from the cold start. Of 68 cuts of one gate onto a fixed source at its
  answer, only the cut of A1A's input from `d1` let plain Newton converge at Ix = -10, 0 and +10 uA.
  So the A1 loop (`g1`, M101, `d1`), coupled to the AR loop (`pb`, MB3 and MB4, `pbd` and `d1`),
  keeps the search from the answer. Neither `itl1` up to 5000, reltol 1e-3, gmin 1e-9 to 1e-7,
  `rshunt`, pivrel from 1e-3 to 1, SPARSE in place of KLU, nor the models with `rbodymod = 0` made
  plain Newton converge.
- A `.nodeset` written from the answer at one point helps at others only by chance. Fitting every
  inner node over vdd, ln Io, temperature and the corner of each device type, over the 135
  operating points of `supply` and of `offset` at 2 and 50 uA, still left residuals of 130 to
  370 mV, because the drains of the z side (`d3`, `inn`, `xn`, `vcn`) move to a rail at some points.

Source stepping (`gminsteps = 0` in `[spice]`, so that ngspice goes from the failed Newton search
straight to it) found the same answers as gmin stepping, within 2e-5 of every figure, on 50 runs
drawn from every bench, in half the processor time. Seconds of processor time a run, five runs a
bench, two at a time on this machine:

| Bench | gmin stepping, KLU | source stepping, KLU | gmin stepping, SPARSE | source stepping, SPARSE |
|---|---|---|---|---|
| `iz_dc` | 3.23 | 1.32 | 1.93 | 1.30 |
| `offset` | 1.19 | 0.64 | 1.25 | 0.65 |
| `rx` | 17.99 | 3.72 | 25.10 | 4.40 |
| `step` | 2.96 | 2.43 | 2.93 | 2.65 |
| `supply` | 1.55 | 0.61 | 1.16 | 0.63 |
| `vx_vy` | 2.31 | 2.20 | 3.63 | 2.02 |
| `zout` | 1.30 | 0.99 | 1.52 | 0.76 |

The spec check of commit 9eb3b99 under source stepping took 646 s and 73 core-minutes on eight
cores shared with a test run, against 1,970 s before. Its transient fallback served 22 of the 1,935
runs of `iz_dc` and 1 of the 1,890 of `offset`, against 4 and 1 under gmin stepping. On the 23 runs
that took the fallback, their `alpha` from the fallback lay up to 0.8 % from the answer that gmin
stepping gives; more iterations a source step (itl2 = 5000) cut the fallbacks on those 23 to 6 but
doubled the cost of every other run, and SPARSE cut them to 6 at the same cost. About 0.35 s of every
run is ngspice reading the kit's model library and the deck, which no setting of the project
changes, so the 4,400 runs cost at least 26 core-minutes before any search. A slow ramp of Ix in
place of the dc sweep of `iz_dc` (one search in place of two) cost the same, 1.36 s a run.
`cccii_p:spec:convergence` stayed open with these counts until the seeds.
