# Views handed over

## LEF

The LEF abstract of the conveyor is written from the built GDS of `cccii_p` by `crocus/export/lef.py`
and committed as `lef/cccii_p.lef`. The macro is a `CLASS BLOCK` whose `SIZE` is the bounding box of
the cell boundary (prBoundary, 235/4). The boundary's lower left corner is at the origin of the
layout, so `ORIGIN` is 0 0 and the LEF coordinates equal those of the GDS. Layer names are those of
the kit's technology LEF (li1, met1 to met4).

```
.venv/bin/python -m crocus.export.lef build/gds/cccii_p.gds build/lef/cccii_p.lef
```

The file is rewritten whenever the layout changes, with the same command and `lef/cccii_p.lef` as the
output. Rectangles are sorted and every figure is written in um with three decimals, so the same GDS
always gives the same file.

### Pins

Each pin is the met3 pin shape (70/16) under its label (70/5) at the left edge of the cell, centred
on a track of the met3 routing grid (layout primitives manual, section Technology). The met3 wire
behind the pin shape, which runs on to the met2 bus, belongs to the obstructions.

| Pin | Direction | Use |
|---|---|---|
| `vdd` | INOUT | POWER |
| `vss` | INOUT | GROUND |
| `y` | INPUT | ANALOG |
| `x` | INOUT | ANALOG |
| `z` | OUTPUT | ANALOG |
| `ib` | INPUT | ANALOG |

The pins follow the port order of the subcircuit.

### Obstructions

Every metal from li1 to met4 is obstructed where it is drawn. Each layer is merged and cut into
rectangles that do not overlap, and the met3 pin shapes are left out of the met3 obstruction. Met5 is
not used by the cell and is free over it. Note that a router can use the gaps between obstructions of
the lower metals. A level above that must keep its wires off the high-impedance nodes of the conveyor
(`z` and the amplifier outputs) should place a routing blockage over the cell.

### Refused layouts

The writer ends with exit code 1 and a message, and writes no file, when the GDS:

- is missing, cannot be read or has no cell `cccii_p` (another cell is named with `--cell`),
- has a shape on a layer that the layer map lacks,
- has no boundary, or metal outside it,
- has a met3 label that lies on no met3 pin shape, or that names no port,
- has a met3 pin shape without a label, with labels of two nets, or off the met3 drawing,
- lacks the pin of a port, or has a port's label on another metal.

### Checks

The sign-off reads the committed file in its `lef` check: the size, every pin on the metal of its own
net, and all metal under a PIN or OBS. Its `rebuilt` check compares the committed file with the one
built from the current layout, so a LEF that was not rewritten after a change of the layout fails.
`tests/test_lef.py` checks the size, pins and obstructions of the conveyor's LEF against its GDS, and
each refusal above.

## xschem symbol

The symbol `xschem/cccii_p.sym` places the conveyor in an xschem schematic. It is a box with the six
ports of the subcircuit, and the netlister writes them in the port order of the subcircuit, so an
instance becomes a line such as `x1 vdd vss y x z ib cccii_p`. The symbol is marked as a primitive
(`spice_primitive=true`), so xschem writes no `.subckt` of its own for it. The deck must therefore
include the transistor netlist, which `make netlist` writes to `build/netlist/cccii_p.spice`.

| Pin | Side | Direction |
|---|---|---|
| `vdd` | top | inout |
| `vss` | bottom | inout |
| `y` | left | in |
| `x` | left | inout |
| `ib` | left | in |
| `z` | right | out |

`xschem/xschemrc` sources the kit's xschem set-up under `$PDK_ROOT` and adds the folder `xschem/` to
the symbol search path. It also turns off the simulator port that the kit's set-up opens, because
batch runs side by side would compete for it. xschem is started with `--rcfile xschem/xschemrc`. With
the kit's own set-up instead, the folder `xschem/` must be given in `XSCHEM_USER_LIBRARY_PATH`.

### Testbench

`xschem/cccii_p_tb.sch` holds one instance of the symbol with the supply, a source of 0 V on `vss`,
Io from `vdd` into `ib`, `y` and `z` held at vdd/2 by voltage sources, and a test current source into
`x`. A code block loads the section `tt` of the kit's combined library through `$PDK_ROOT`, includes
`cccii_p.spice` from the folder of the deck, and sets 27 C, vdd = 1.5 V and Io = 20 uA. Its control
block steps the test current from 0 to 10 uA and prints two figures.

| Figure | Meaning | Limit of the test | Printed on the schematic |
|---|---|---|---|
| `vx_vy_mv` | Vx - Vy at Ix = 0, in mV | magnitude under 10 mV | -0.246 |
| `iz_ix` | slope of Iz against Ix | 0.95 to 1.05 | 0.99998 |

The deck is written and run from the top of the checkout by:

```
xschem -n -s -q -x -r --rcfile xschem/xschemrc --netlist_path build/xschem xschem/cccii_p_tb.sch
.venv/bin/python -m crocus.cccii.schematic build/xschem/cccii_p.spice
cd build/xschem && ngspice -b cccii_p_tb.spice
```

Note that xschem exits with 0 even when `PDK_ROOT` is not set. The models line of the deck is then
a bare `?`, and ngspice stops on the first transistor.

### Tests

`tests/test_xschem.py` netlists the testbench in batch and checks that the deck holds exactly one
instance line of `cccii_p` with its nets in port order and no definition of `cccii_p`, that it loads
the section `tt` of the combined library, and that it sets the temperature, supply and Io above. It
then writes the schematic netlist beside the deck, runs ngspice and judges the two figures against
the limits of the table. Copies of the symbol with two pins swapped (`y` with `x`, and `vdd` with
`ib`) must fail the instance check. A missing `xschem` or `ngspice` fails the tests and never skips
them.

## Verilog-A model

The behavioural model `veriloga/cccii_p.va` stands for the conveyor in system simulations. It is the
module `cccii_p` with the ports of the subcircuit in the same order, and it holds the port matrix of
the schematic at tt, 27 C and vdd = 1.5 V, with Rx, Rz and the pole of the current gain following
Io. OpenVAF compiles it into an OSDI library, which `make veriloga` and `make all` write to
`build/veriloga/cccii_p.osdi`.

```
openvaf veriloga/cccii_p.va -o build/veriloga/cccii_p.osdi
```

ngspice loads the library with `pre_osdi` in a `.control` block or in `.spiceinit`, and an instance
is an N element with a model card of its own. A relative path is taken from the folder in which
ngspice runs.

```
.model cccii_p_va cccii_p
n1 vdd vss y x z ib cccii_p_va
.control
pre_osdi build/veriloga/cccii_p.osdi
.endc
```

### Port behaviour

| Port | Behaviour |
|---|---|
| `vdd` | draws idd0 + idd_gain Io into `vss` |
| `vss` | reference of every element of the model |
| `y` | no dc current, `cy` to `vss` |
| `x` | Vx = Vy + Rx Ix, `cx` to `vss` |
| `z` | Iz = alpha Ix / (1 + jf/fp) into the port, Rz and `cz` to `vss` |
| `ib` | an exponential diode to `vss`, V(ib) = vib_ref + vib_slope ln(Io / 1 uA) |

Currents into `x` and `z` are positive, so a current into `x` gives the same current into `z`. Io
is the current that the diode at `ib` carries, and the three laws of Io are

| Figure | Law |
|---|---|
| Rx | rx0 (Io / 1 uA) ^ -rx_exp |
| Rz | rz0 (Io / 1 uA) ^ -rz_exp |
| fp | fp0 (Io / 1 uA) ^ fp_exp |

Io is held at 1 nA or more inside the laws (`io_floor`) so that Rx and Rz stay finite while the
operating point search moves `ib` far below its solution.

### Parameters

`scripts/fit_veriloga.py` measures the schematic at Io = 2, 5, 10, 20 and 50 uA and prints the
parameters. Rx, Rz, the supply current and V(ib) are taken with the recipes of the benches `rx`,
`zout` and `dc`, alpha and the bandwidth by the benches `dc` and `iz_ac` themselves. The
capacitances are read from the admittance of each port with the other ports held, at 1 GHz for `y`
and `x` and at 1 kHz for `z`. The power laws are least-squares fits in log-log, and alpha and the
capacitances are the means over the five currents. The values in the model are those of its output, and
the check below holds them equal.

```
.venv/bin/python scripts/fit_veriloga.py
```

| Parameter | Value | Unit | Meaning |
|---|---|---|---|
| `rx0` | 17065 | Ohm | Rx at Io = 1 uA |
| `rx_exp` | 0.91827 | | exponent of Rx |
| `alpha` | 1.0005 | | current gain from `x` to `z` |
| `fp0` | 6.9815 | MHz | pole of the current gain at Io = 1 uA |
| `fp_exp` | 0.61165 | | exponent of the pole |
| `rz0` | 60.316 | GOhm | Rz at Io = 1 uA |
| `rz_exp` | 0.96104 | | exponent of Rz |
| `cy`, `cx`, `cz` | 240, 137, 23.0 | fF | capacitance of `y`, `x` and `z` to `vss` |
| `vib_ref` | 0.40403 | V | V(ib) at Io = 1 uA |
| `vib_slope` | 80.268 | mV | rise of V(ib) for a factor of e in Io |
| `idd0`, `idd_gain` | 1.1992 uA, 6.2712 | | supply current of the block besides Io |

The schematic's figures and the fitted laws at the five currents are

| Io (uA) | Rx (kOhm) | Rx law | Bandwidth (MHz) | fp law | Rz (MOhm) | Rz law | V(ib) (V) | Supply (uA) |
|---|---|---|---|---|---|---|---|---|
| 2 | 9.112 | 9.030 | 9.66 | 10.67 | 25296 | 30983 | 0.478 | 13.0 |
| 5 | 3.874 | 3.893 | 19.58 | 18.68 | 13949 | 12844 | 0.526 | 32.3 |
| 10 | 2.044 | 2.060 | 31.35 | 28.55 | 8020 | 6598 | 0.572 | 64.2 |
| 20 | 1.083 | 1.090 | 46.71 | 43.62 | 3985 | 3389 | 0.630 | 127.8 |
| 50 | 0.475 | 0.470 | 68.51 | 76.41 | 1108 | 1405 | 0.739 | 314.3 |

Rz is the real part of the admittance of `z` at 1 kHz, and the bandwidth is that of the `iz_ac`
bench, load included. The supply current excludes Io. The model must be fitted again whenever the
schematic changes, and the check below fails until it is.

### Limits of the model

The model has no corner, temperature or supply dependence, no offset between `x` and `y`, no limit
on the swing of `x` or `z`, and no noise or mismatch. Its x port is Rx in parallel with `cx`, while
the schematic's x impedance rises above about 1 MHz (1.141 + j0.245 kOhm at 10 MHz and Io = 20 uA).
Into a short, the schematic's current gain rose to 1.2 at 10 MHz with the compensation of commit
68a20b2, which one pole does not show.

Below about 10 MHz the translinear loop makes the admittance of `y` a conductance of 0.29 uS and a
negative capacitance of about -0.3 pF at Io = 20 uA. The model leaves both out and puts the
capacitance seen at 1 GHz at `y` and `x`, because a negative capacitance would give the model a pole
in the right half-plane behind any source resistance. The block itself has that pole too: a high
source resistance with little capacitance at `y` makes it oscillate, so `y` must be driven from a
low-impedance source (datasheet, Pins). A system simulated with the model does not show this.

### Check against the schematic

`tests/test_veriloga.py` compiles the model into a temporary folder and runs one deck that holds
the model and the transistor netlist side by side at tt, 27 C and 1.5 V, each measured by the
recipes of the benches `rx`, `dc`, `iz_ac` and `zout`. A run of that deck on the model fitted
to the compensation of the conveyor as now sized gave

| Figure | Schematic | Model | Limit |
|---|---|---|---|
| Rx at Io = 2 uA | 9.101 kOhm | 9.019 kOhm | within 25 % |
| Rx at Io = 20 uA | 1.081 kOhm | 1.088 kOhm | within 25 % |
| Rx at Io = 50 uA | 0.4737 kOhm | 0.4690 kOhm | within 25 % |
| alpha (dc) | 0.99994 | 1.0001 | within 2 %, same sign |
| Rz at 1 kHz, Io = 20 uA | 2769 MOhm | 2531 MOhm | within a factor of 1.5 |
| Bandwidth, Io = 20 uA | 42.11 MHz | 38.49 MHz | within 30 % |

The power law of Rx misses the schematic by under 1 %, so the 25 % limit still catches a factor of
2 either way. The limits of Rz and the bandwidth cover the misses of their laws in the table above.
The model's Rx at 20 uA must also equal rx0 20 ^ -rx_exp, computed from the parameters of the file,
within 0.1 %, and the parameters of the file must equal those that the fit prints now.

Two planted faults are applied with `patch -p1` to a copy of the model and must each fail the
comparison. `veriloga_rx_doubled` doubles Rx and fails on Rx at the three currents.
`veriloga_iz_reversed` turns the output current round (Iz = -alpha Ix) and fails on alpha and its
sign. A missing `openvaf` fails the tests and never skips them.
