# written by tests/cases/datasheet/make_cases.tcl
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak PCE over P_rcv, 953 MHz, R_L = 10 kOhm | at least 30 | 73.167 | % | ff | 73.167 | 75.928 | met |
| peak PCE over P_rcv, 2 GHz, R_L = 2 kOhm | at least 25 | 61.053 | % | ss | 61.053 | 65.639 | met |
| VDC at P_rcv = -5 dBm, 953 MHz, R_L = 10 kOhm | at least 0.8 | 0.97062 | V | ss | 0.97062 | 1.1865 | met |
| P_rcv giving VDC = 0.6 V into 50 kOhm at 953 MHz (100 uW = -10 dBm) | at most 100 | 31.828 | uW | ss | 23.272 | 31.828 | met |
| current drawn from the output held at VDC = 1.0 V, RF off | at most 200 | 103.12 | nA | ff | 1.1129 | 103.12 | met |
| discharge current over 30 mismatch samples at tt | at most 200 | 15.463 | nA | tt sample 29 | 14.766 | 15.463 | met |
| layout area of rect, capacitors included | at most 40000 | 20551 | um2 | the bounding box of rect | 20551 | 20551 | met |
| peak PCE of rect minus peak PCE of rect_sb, 953 MHz, 10 kOhm | at least 2 | -0.78229 | points | ff | -0.78229 | -0.23658 | missed (stretch) |
| rise of VDC from P_rcv = +5 dBm to +10 dBm, 953 MHz, 10 kOhm | at most 0.35 | 0.7914 | V | ff | 0.47458 | 0.7914 | missed (stretch) |
| current drawn from the output held at VDC = 1.0 V, RF off, ff at 85 C | at most 200 | 749.69 | nA | ff temp=85 | 749.69 | 749.69 | missed (stretch) |
