# Own test inputs

| File | Contents | Written by |
|---|---|---|
| `cccii_p_op_tt.log` | the figures that the operating-point deck of cccii_p prints at tt, 27 C, 1.5 V, Io = 20 uA | `python -m crocus.cccii.operating --point tt,27,1.5 tests/cases/cccii_p_op_tt.log` |
| `datasheet/` | a sign-off folder for the datasheet tests: report.json, spec table, values and a limits file | written for the tests, no generator |
| `standin_cccii_p.spice` | a stand-in for the conveyor that draws a set share of the designed supply current, for the tests of the benches' dead-state guard | written for the tests, no generator |
| `benches_before_dc/` | the benches `iz_dc`, `offset` and `supply` as committed before `dc` took their place, against which `tests/test_dc_bench.py` holds `dc` | the project's own benches of commit 49a6d00, copied with `git show` |
| `extraction/` | two small netlists in the form of `signoff extract` with resistance, for the reduction's tests: a two-finger device with a dummy, and a resistor ladder | written for the tests, no generator |

The log must be written again whenever the devices of the schematic change, because the reader
fails on a device that the log lacks.
