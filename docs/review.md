# Review table

The design review of the first release found ten faults in the plan (R1 to R10). A second review of
the plan and the specification added four cases (S1 to S4), a third five more (T1 to T5), with a
draw of random faults in the schematic whose six survivors are recorded in a section of their own, a
fourth five (U1 to U5) and a fifth one (V1). Each row below names the test or run that covers a
finding, or says "not yet" with the part of the issue that will cover it.

## Design review

| No. | Finding | Covered by |
|---|---|---|
| R1 | body effect left out of the headroom table | the bodies of M101 to M104 are at `y` (`tests/test_schematic.py`), and `nfet_lvt` with `isolated = True` draws the isolated p-well that M101 and M102 need (`tests/test_native_isolated.py`). The hand headroom of `crocus/cccii/sizing.py` at the 45 points and Io = 2, 20 and 50 uA (`tests/test_sizing.py`) misses one limit, the 50 mV allowance of the n cascode by 1 to 4 mV at 125 C, 1.35 V, 50 uA, a listed miss. The operating points in `docs/headroom.md` and the rows judged by `signoff` on the schematic at 1.35 V and -40 C |
| R2 | a z mirror drain held at the diode's Vgs fails at both temperature ends | no mirror drain is held at a Vgs: each mirror input is held at the drain level of its loop device by an amplifier, and each output drain at its input's by a two-stage amplifier. The z stacks with Iq moved by 10 uA either way keep 22 mV of saturation margin at the least (`docs/headroom.md`). The rows `rz` and `current_gain` on the schematic |
| R3 | the native device's gate level was read in triode | the conveyor uses no native device. `nfet_native` refuses L under 0.5 um and over 0.908 um and every finger width that the kit does not model (`tests/test_native_isolated.py`, `tests/test_bad_inputs.py`) |
| R4 | the native device cannot stand in the translinear loop | the loop is of lvt devices only (`tests/test_schematic.py`). The `offset` and `supply_current` rows on the schematic |
| R5 | sizing for the cold corners gives a systematic offset at the hot fast corners | the loop devices and their copies see the same drain voltages. The systematic offset is -0.89 to 0.20 mV over the 45 points at Io = 20 uA and -2.06 to 0.78 mV at 2 and 50 uA (`docs/headroom.md`), within the 3 mV budget. At tt, 27 C, 1.5 V the operating point's -0.18 mV lies within 1 mV of the mean of 40 mismatch samples of the `offset` bench (`tests/test_characterisation.py`). The `offset` row on the schematic |
| R6 | a pfet held at 0.35 um cannot give the cascode loops their gain | only the loop pfets M103 and M104 are at 0.35 um. The output cascodes are driven by two-stage amplifiers whose DC gain is 60 to 2054 over the operating points of `docs/headroom.md`, and Rz is 3635 MOhm at tt, 27 C, 1.5 V. The `rz` row on the schematic at 125 C |
| R7 | the supply budget missed a branch and assumed Iq = Io | `crocus/cccii/sizing.py` budgets every branch, 168 uA with Iq at 1.33 Io, and `docs/headroom.md` gives the supply branch by branch at its greatest, 155.2 uA at sf, 125 C, 1.95 V. The `supply_current` row on the schematic |
| R8 | the planted open cascode feedback left a floating gate | `tests/faults/open_cascode_feedback.patch` ties the gate of the p output cascode to `rpa`, a fixed level, so no gate floats. With it Rz is 0.74 to 2.11 MOhm over the 45 points of the `zout` bench on the schematic. `signoff` plants it in every run |
| R9 | the ring check accepted any enclosing ring and passed an empty input | `crocus/checks/rings.py` with `tests/test_rings.py` (a gap of one grid step, a device one step outside, a cut inner ring in a closed outer ring, empty, garbled and missing inputs), and the fault `cut_guard_ring`, which opens the mirror ring of `mirror_cascode_n_w1_l0p5_u1x1` inside its outer ring and is caught by `make ringcheck` in every sign-off run |
| R10 | the CI budget counted only the spec runs | the time of `.ci/run` on all cores and on two (`taskset -c 0,1`), given in the closing note of each release. A device of several fingers is one instance with m and mult in the schematic, which halves the time of a run |

## Second review

The cases were read from the plan. Where a single device shows a case, the device was simulated with
`scripts/diode_probe.py` on the kit's combined library. S1, S2 and S4 are rows of the locked
specification, judged by `signoff`, and S3 is answered by the circuit of the conveyor.

| No. | Case | Covered by |
|---|---|---|
| S1 | no bench shows that the cascode feedback loops are stable, because `.ac` linearises an unstable loop and every other bench ignores capacitance | the row `stability`: the `step` bench steps Ix, Vy and Vz one at a time at Io = 2, 20 and 50 uA at all 45 points and prints `ring_pct` for Vx and Iz after each step |
| S2 | `rx_ratio` passes with the bias wrong many times over, and no other row leaves Io = 20 uA | the rows `bias_i101`, `bias_i103` and `bias_iq` (the `bias` bench, whose replica probes read the loop currents from node voltages, so that they name no device of the netlist), `current_gain_io_ends` and `offset_io_ends` |
| S3 | no size lets a wide-swing pfet mirror work at both fs, 125 C and sf, -40 C | the mirror gates of both z mirrors are driven by amplifiers that hold each mirror input at the drain level of its loop device, 0.21 to 0.37 V from the rail, and the pfet reference is held the same way. The rows `rz`, `current_gain` and `stability` |
| S4 | no row sees mismatch in the z mirrors, so the current gain can miss its limits | the row `current_gain_mismatch`: 40 fixed-seed mismatch samples of `iz_dc` at each of the 45 points |

The probe behind S2 and S3 gives these gate-source voltages of a single diode-connected
pfet_01v8_lvt with its body at its source.

| W/L (um) | Current | Corner | abs(Vgs) (V) |
|---|---|---|---|
| 100/0.35 | 2 uA | fs, 125 C | 0.006 |
| 100/0.35 | 20 uA | fs, 125 C | 0.049 |
| 100/0.35 | 20 uA | sf, -40 C | 0.569 |
| 100/0.35 | 50 uA | fs, 125 C | 0.094 |
| 100/0.35 | 50 uA | sf, -40 C | 0.618 |
| 20/1 | 20 uA | fs, 125 C | 0.376 |
| 20/1 | 20 uA | sf, -40 C | 0.878 |

The rows were made by `python3 scripts/diode_probe.py pfet --corner fs,125 --corner sf,-40` with
`--current 2u`, `20u` or `50u`, and with `--w 20 --l 1` for the last two. The short pfet leaves a
mirror device of 150 mV no room at fs, 125 C, and the long one needs 0.88 V at sf, -40 C, which the
1.35 V supply cannot give next to the loop. So the gap of S3 is not closed by the length alone.

## Third review

| No. | Case | Covered by |
|---|---|---|
| T1 | an operating point in the dead state passes four rows | every bench reads the supply current at its own operating point and voids its run when the block draws under half of its designed 7.65 Io, except `startup`, which prints its figure as zero so that the row is missed (design notes, section Dead-state guard of the benches). `tests/test_dead_state.py` runs every bench on a stand-in cell at 0.49, 0.51 and 0.6 of the designed current, and on the conveyor held in its second dc state (MSW and MB2C removed), where every bench fails or, for `startup`, misses its row. The fault `no_startup` leaves the extraction stuck at 18 of the 60 points of `startup`. Fewer operating points need the transient fallback (`vx_vy` ramps Vy in place of a dc sweep), but some mismatch samples still do, and `cccii_p:spec:convergence` stays open |
| T2 | lumping the tap rings would hide the drop along the supply bus | `crocus/extraction.py` lumps no net: it reduces each net's resistors exactly onto the nodes that devices, ports and probes touch. `tests/test_extraction_reference.py` holds the reduction to Magic's netlist with resistance on every dc bench at Io = 50 uA, 1.95 V, 125 C and on `step` at Io = 2 uA, and finds a reduction with `x` or `vss` lumped outside its bounds |
| T3 | the CCCII- exceeds the supply limit | not yet: `cccii_n` is not built |
| T4 | the CCCII- misses the mismatch row, and larger mirrors miss the bandwidth | not yet: `cccii_n` is not built |
| T5 | no extraction meets the budget as first planned | the profile of a run on each netlist and the attempts in the design notes (section Extraction). The sign-off with resistance does not fit two cores, so the rows are judged on the netlist with capacitance only, fingers merged, and `cccii_p:pex:parasitics` stays open |

## Fourth review

| No. | Case | Covered by |
|---|---|---|
| U1 | a merged bench that probes inner nets cannot run under a planted layout fault | `bias` stays a bench of its own, and the current gain, offset and supply current read the one bench `dc`, which probes no inner net. Every inner net is labelled in the top cell (`tests/test_inner_labels.py`), so a layout copy whose LVS fails still names all 37 (design notes, section Layout). The faults of the configuration run the seeded benches on their patched copies in every `.ci/run` |
| U2 | the budget did not close on its own figures | the seeded spec check and `step` at 2 ns (design notes, section Convergence); the core-minutes of each part are in the closing note of each run |
| U3 | the inductor bench has no dc operating point, and its band counted negative resistance | not yet: the inductor bench is not built |
| U4 | one seed at Ix = 0 does not reach the ends of the Ix sweep at Io = 2 uA | measured out: the seed at Ix = 0 reaches both ends directly at all 45 points on the reduction with resistance (design notes, section Seeded operating points), `tests/test_seeds.py` holds the worst point of the review free of stepping, and `python -m crocus.searches` counts the stepped searches of every sign-off by bench and point |
| U5 | the DXCCCII would exceed its supply limit | not yet: `dxcccii` is not built |

## Fifth review

| No. | Case | Covered by |
|---|---|---|
| V1 | the documents let any source drive y, called Iy zero, and gave mirror_afc no condition to regulate | the datasheet (Pins), the views manual (Limits of the model) and the primitives manual (mirror_afc) now say so; no row is missed |

## Fault draw of the third review

The third review drew 24 random faults in the schematic (seed 20261225: a device at half width, a
drain or source opened, a gate tied to its drain) and ran the nominal rows at tt, 27 C, 1.5 V, sf,
-40 C, 1.35 V and fs, 125 C, 1.35 V. Six of the distinct faults that changed the circuit were caught
by no row there. Each is a patch in `tests/faults/draw/`, which `tests/test_fault_draws.py` applies
to a copy of the generator and checks to change that one device as its name says. Each was run with
every bench of the configuration at all the points of every row on the schematic of commit 4d02c97
(`signoff sim signoff/cccii_p.toml rx iz_dc iz_ac zout offset supply vx_vy bias step startup
--schematic --samples 0`), so the two mismatch rows were not run. Half width keeps the length and
the fingers. On that commit the schematic itself meets every binding row at every point.

| Fault | Caught by | Worst figure | Point |
|---|---|---|---|
| AQB, input of AQ, at half width (1/8) | `current_gain_io_ends` | 1.221 against at most 1.05 | fs, -40 C, 1.35 V, Io = 50 uA |
| AQB with its gate on its drain | `current_gain`, `rz`, `current_gain_io_ends`, `startup` | Iz/Ix 1.064, Rz 2.35 MOhm against at least 5 | fs and tt, -40 C, 1.35 V |
| ARB, input of AR, with its gate on its drain | `bias_i101` | 0.658 against at least 0.75 | ss, -40 C, 1.35 V, Io = 2 uA |
| A3T, tail of A3, with its gate on its drain | none | | |
| AMT, tail of AM, at half width (10/1) | none | | |
| MSW, start-up switch, at half width (1/4) | none | | |

Three faults survive every row that was run, and stay in `signoff/pending`.

A3T with its gate on its drain becomes a diode, and A3's tail current is then set by the diode and
the pair rather than by the pfet reference. The supply current rose from 153.5 to 176.8 uA at its
worst point (ff, 125 C, 1.95 V, against at most 200), the largest ring of `stability` from 0.10 to
1.8 % (sf, -40 C, 1.35 V, 20 uA, against at most 5), and Vx - Vy at Io = 2 uA moved from -2.46 to
-1.44 mV, while every row that was run stayed met. A row that bounded the supply current to 1.1 times its designed
value would catch it (176.8 uA is 1.15 times the 153 uA of the sizing at 20 uA).

AMT at half width halves the tail current of AM. The least bandwidth fell from 34.3 to 32.4 MHz
(fs, 125 C, 1.35 V, against at least 20) and the supply current by 2 uA, and the worst figure of
every other row moved by under 1 %. The design tolerates the loss within the margins of `bandwidth`
and `stability`.

MSW at half width changed no row's worst figure by more than 1e-4 (the `startup` row read 1.0002
to 1.0029 at its 60 points, as without the fault). It only has to pull `su` up against MSK's Io/40
while `sd` sits at `vss`, which the half-width device still does with its gate fully on. The design
tolerates the loss, and the fault `no_startup`, which removes the switch's action altogether, is
caught by `startup`.

## Fault draw of the fourth review

A draw of seed 20261226 (three points, nominal rows, schematic of commit 01bdb73) left three
survivors, each now a patch in `tests/faults/draw/`. The generator draws the layout of two of them,
so they are faults of the sign-off configuration, run on their patched copies in every `.ci/run`.
The third has no layout, because MRP4's one 10 um finger does not pair into a unit of the p bias
row.

| Fault | Row of its `[[fault]]` | Figure on the extraction | Point |
|---|---|---|---|
| MZP3, output cascode of the p z mirror, at half width | `rz` | 187.7 MOhm at least, against 189.3 unfaulted | sf, -40 C, 1.35 V |
| AMB, minus input of AM, with its gate on its drain | `current_gain` | 0.99964 to 1.0251, against 0.95 to 1.05 | ss, -40 C, 1.35 V |
| MRP4, source of the `vrp` drain level, at half width | none | not run on the extraction | |

Neither of the first two is caught, so both stay open in `signoff/pending` with these figures. The
figures were read from `signoff run` with these two faults alone on the working tree of 2026-12-26.

