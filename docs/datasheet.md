# cccii_p datasheet

Written by `scripts/datasheet.py` from the sign-off run of 7afd3ce on 2026-12-26, whose verdict was PASS. The script rewrites the whole page on each run.

`cccii_p` is a CCCII+ current-controlled conveyor on SKY130 for a single supply of 1.35 to 1.95 V and -40 to 125 C. Pin x follows pin y through a resistance Rx set by the bias current Io, and pin z delivers a copy of the current into x.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd` | supply | positive supply, 1.35 to 1.95 V |
| `vss` | supply | ground and substrate |
| `y` | input | voltage input, driven from a low-impedance source |
| `x` | input and output | follows y through Rx (Vx = Vy + Rx Ix) and takes the input current Ix |
| `z` | output | current output, Iz = +Ix |
| `ib` | input | bias current Io, 2 to 50 uA, drawn into the pin |

y must be driven from a low-impedance source, such as a voltage source or a buffer. Below about 10 MHz its admittance has a negative capacitance (views manual, Limits of the model), and a high source resistance with little capacitance at y makes the block oscillate. Iy is the difference of the M101 and M103 currents and is not zero. At Io = 50 uA near -40 C and 1.35 V the loop amplifiers reach their rails, and y then draws a dc current and loads its source.

## Specification

Each figure is the worst of its row over the five process corners, 1.35, 1.5 and 1.95 V and -40, 27 and 125 C, on the extraction with capacitance only of the layout, at Io = 20 uA unless its point names another. A stretch row gates nothing, and a measured row gives its span.

| Parameter | Row | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| Rx(2 uA) / Rx(50 uA) | `rx_ratio` | at least 3 | 17.37 | fs, 125 C, 1.35 V | met |
| Current gain Iz/Ix | `current_gain` | 0.95 to 1.05 | 1.003 | ss, -40 C, 1.35 V | met |
| Output resistance Rz | `rz` | at least 5 MOhm | 189.3 MOhm | sf, -40 C, 1.35 V | met |
| -3 dB bandwidth of Iz/Ix | `bandwidth` | at least 20 MHz | 28.94 MHz | fs, 125 C, 1.35 V | met |
| Offset Vx - Vy, 3 sigma | `offset` | -10 to 10 mV | -5.074 mV | fs, 125 C, 1.95 V, 3 sigma of 40 samples | met |
| Supply current | `supply_current` | at most 200 uA | 153.5 uA | sf, 125 C, 1.95 V | met |
| Voltage gain dVx/dVy | `voltage_gain` | at least 0.97 | 0.9951 | sf, -40 C, 1.35 V | met (stretch) |
| Linear range of Vy | `linear_range` | at least 60 % | 11.75 % | sf, -40 C, 1.35 V | **missed (stretch)** |
| Rx at Io = 20 uA | `rx_io20` |  | 0.9336 to 1.3 kOhm | every point | measured |
| Iz/Ix at Io = 2 and 50 uA | `current_gain_io_ends` | 0.95 to 1.05 | 0.993 | ff, -40 C, 1.35 V, 2 uA | met |
| Vx - Vy at Io = 2 and 50 uA | `offset_io_ends` | -10 to 10 mV | -2.457 mV | fs, 125 C, 1.95 V, 2 uA | met |
| I(M101) / Io | `bias_i101` | 0.75 to 1.33 | 0.8661 | ss, -40 C, 1.35 V, 2 uA | met |
| I(M103) / Io | `bias_i103` | 0.75 to 1.33 | 0.8924 | ff, -40 C, 1.35 V, 2 uA | met |
| I(M102) / Io | `bias_iq` | 0.75 to 1.33 | 0.871 | ss, -40 C, 1.35 V, 2 uA | met |
| Iz/Ix, 3 sigma | `current_gain_mismatch` | 0.95 to 1.05 | 1.032 | ss, -40 C, 1.35 V, 3 sigma of 40 samples | met |
| Settling of small steps | `stability` | at most 5 % | 0.2063 % | sf, 125 C, 1.95 V, 2 uA | met |
|  | `startup` | 0.95 to 1.05 | 1.003 | ss, -40 C, 1.35 V, 20 uA | met |

## Rx and current gain

Both plots are simulations of the extraction with capacitance only at tt, 27 C and 1.5 V. Rx is the impedance at x at 10 kHz, and Iz/Ix is taken with z loaded by 0.5 pF to ground and 1 kOhm to vdd/2.

![Rx against Io](datasheet_rx.png) ![Iz/Ix against frequency](datasheet_iz.png)

## Area

The bounding box of the layout is 23861 um2 (0.0239 mm2).
