kind = "analog"
kit = "sky130"

[[spec]]
name = "rx_ratio"
figure = "rx.rx_ratio"
min = 3
about = "Rx ratio, a row with a least limit"

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 200
unit = "uA"
about = "Supply current, a row with a greatest limit"

[[spec]]
name = "current_gain"
figure = "iz_dc.alpha"
min = 0.95
max = 1.05
about = "Current gain, a row with both limits"

[[spec]]
name = "bandwidth"
figure = "iz_ac.bw_mhz"
min = 20
unit = "MHz"
about = "Bandwidth, a row missed at one point"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -10
max = 10
unit = "mV"
about = "Offset, a row met in the table and pending in the report"

[[spec]]
name = "rx_io20"
figure = "rx.rx_io20_kohm"
unit = "kOhm"
stretch = true
about = "Rx at 20 uA, a measured row"

[[spec]]
name = "area"
figure = "cccii_p.area_um2"
unit = "um2"
stretch = true
about = "Bounding box, a measured row"

[[spec]]
name = "rz"
figure = "zout.rz_mohm"
min = 5
unit = "MOhm"
about = "Output resistance, a row that the run left out"
