# Review table

The design review of the first release found ten faults in the plan (R1 to R10). A second review of
the plan and the specification added four cases (S1 to S4). Each row below names the test or run that
covers a finding, or says "not yet" with the part of the issue that will cover it.

## Design review

| No. | Finding | Covered by |
|---|---|---|
| R1 | body effect left out of the headroom table | in part: `nfet_lvt` with `isolated = True` draws a deep n-well, an n-well ring with its own pin `vdd` and a p-tap body ring with its own pin `b` (`tests/test_native_isolated.py`), and `nfet_lvt_w2_l0p5_nf2_iso` and `nfet_lvt_w8_l0p5_nf4_iso` pass DRC, LVS and extraction in the sign-off run. Not yet: the 45-point headroom table (sizing issue, item 2) |
| R2 | a z mirror drain held at the diode's Vgs fails at both temperature ends | in part: `mirror_cascode` and `mirror_afc` are wide-swing mirrors whose mirror gates sit on the input node with the input side cascoded (`tests/test_groups.py`), and both pass DRC, LVS and extraction at two sizes. Not yet: the z stacks of the headroom table (sizing issue, item 2) and the `rz` and `current_gain` rows (benches issue) |
| R3 | the native device's gate level was read in triode | in part: `nfet_native` refuses L under 0.5 um and over 0.908 um (`tests/test_native_isolated.py`, 0.495 and 0.913 um refused, 0.5 and 0.905 um drawn). Not yet: the `rz` row at 125 C (benches issue) |
| R4 | the native device cannot stand in the translinear loop | not yet: the `offset` and `supply_current` rows (benches issue) |
| R5 | sizing for the cold corners gives a systematic offset at the hot fast corners | not yet: the model's offset against the `offset` bench (benches issue, item 3) and the `offset` row |
| R6 | a pfet held at 0.35 um cannot give the cascode loops their gain | in part: `pfet_lvt` takes any L from 0.35 to 8 um (`tests/test_primitives.py`, L = 0.345 um refused and 0.35 um drawn), and `pfet_lvt_w8_l1_nf4` passes DRC, LVS and extraction in the sign-off run. Not yet: the `rz` row at 125 C (benches issue) |
| R7 | the supply budget missed a branch and assumed Iq = Io | not yet: the branch-by-branch supply of the headroom table (sizing issue, item 2) and the `supply_current` row |
| R8 | the planted open cascode feedback left a floating gate | in part: the output cascode gate of `mirror_afc` is the net `vg` of its own, not a port (`tests/test_groups.py`). Not yet: the `open_cascode_feedback` fault (benches issue, item 4), listed in `signoff/cccii_p.toml` and open until its patch exists |
| R9 | the ring check accepted any enclosing ring and passed an empty input | `crocus/checks/rings.py` with `tests/test_rings.py` (a gap of one grid step, a device one step outside, a cut inner ring in a closed outer ring, empty, garbled and missing inputs), and the fault `cut_guard_ring`, which opens the mirror ring of `mirror_cascode_n_w1_l0p5_u1x1` inside its outer ring and is caught by `make ringcheck` in every sign-off run |
| R10 | the CI budget counted only the spec runs | the time of `.ci/run` on all cores and on two (`taskset -c 0,1`), given in the closing note of each release |

## Second review

The cases were read from the plan. Where a single device shows a case, the device was simulated with
`scripts/diode_probe.py` on the kit's combined library. Every case concerns a part that is not built
yet, so each is kept as a rule for that part and as part of the reason of its row in
`signoff/pending`.

| No. | Case | Status | Rule for the part |
|---|---|---|---|
| S1 | no bench shows that the cascode feedback loops are stable, because `.ac` linearises an unstable loop and every other bench ignores capacitance | holds for the plan, not built yet (row `cccii_p:spec:rz`) | a transient bench on the extracted netlist steps `x` and `z` by a small amount at Io = 2, 20 and 50 uA at all 45 points, and fails unless the ringing dies out and the outputs settle |
| S2 | `rx_ratio` passes with the bias wrong many times over, and no other row leaves Io = 20 uA | holds for the plan, not built yet (row `cccii_p:spec:rx_ratio`) | a project check at Io = 2 and 50 uA at all 45 points holds I101, I103 and Iq to a stated tolerance of their designed values, and `alpha` and `vos_mv` to the specification's limits |
| S3 | no size lets a wide-swing pfet mirror work at both fs, 125 C and sf, -40 C | holds for the plan, not built yet in the conveyor (row `cccii_p:spec:rz`). The drawn `mirror_afc` has no level shifter yet | the pfet mirror gates are driven through a level shifter or amplifier that holds the input node about 0.25 V below `vdd`, in the z mirror and in the bias reference, with its current, bandwidth and stability budgeted |
| S4 | no row sees mismatch in the z mirrors, so the current gain can miss its limits | holds for the plan, not built yet (row `cccii_p:spec:current_gain`) | `iz_dc` runs 40 fixed-seed mismatch samples at each of the 45 points as a project check, and the mean -/+ 3 sigma of `alpha` is held to 0.95 to 1.05 |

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
