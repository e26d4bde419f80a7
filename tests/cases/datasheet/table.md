| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Rx ratio, a row with a least limit | at least 3 | 17.5 |  | ss temp=-40 vdd=1.35 | 17.5 | 20 | met |
| Supply current, a row with a greatest limit | at most 200 | 160 | uA | ff temp=125 vdd=1.95 | 150 | 160 | met |
| Current gain, a row with both limits | at least 0.95, at most 1.05 | 1.04 |  | fs io=50u temp=-40 vdd=1.5 | 0.99 | 1.04 | met |
| Bandwidth, a row missed at one point | at least 20 | 18 | MHz | fs temp=125 vdd=1.35 | 18 | 25 | missed |
| Offset, a row met in the table and pending in the report | at least -10, at most 10 | -6 | mV | sf temp=-40 vdd=1.35, 3sigma of 40 samples | -6 | 5 | met |
| Rx at 20 uA, a measured row | no limit | 0.9 | kOhm | tt temp=27 vdd=1.5 | 0.9 | 1.3 | measured (stretch) |
| Bounding box, a measured row | no limit | 24000 | um2 | the bounding box of cccii_p | 24000 | 24000 | measured (stretch) |
