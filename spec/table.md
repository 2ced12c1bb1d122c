| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| voltage transfer Vx/Vy at 1 kHz, 1 kOhm from X to mid-rail | at least 0.97, at most 1.03 | 1.0012 |  | ff_rlo temp=125 vdd=1.08 | 1 | 1.0012 | met |
| current transfer Iz+/Iw at 1 kHz | at least 0.97, at most 1.03 | 1.0016 |  | ff_rlo temp=125 vdd=1.08 | 1.0007 | 1.0016 | met |
| current transfer -Iz-/Iw at 1 kHz (the fifth port) | at least 0.97, at most 1.03 | 1.0267 |  | ff_rhi temp=-40 vdd=1.32 | 0.98414 | 1.0267 | met |
| open-loop transimpedance Vw/Ix at low frequency | at least 200 | 384.6 | kOhm | ff_rlo temp=125 vdd=1.32 | 384.6 | 7171.7 | met |
| supply current of the OFCC and its bias | at most 150 | 112.37 | uA | ff_rlo temp=125 vdd=1.32 | 25.628 | 112.37 | met |
| small-step overshoot at X with the feedback resistor from W to X: the W-X loop is stable | at most 20 | 23.049 | % | ss_rhi temp=-40 vdd=1.08 | 2.1491 | 23.049 | missed |
| largest move of the bias current over a 1.08 to 1.32 V supply sweep, against 1.2 V | at most 5 | 1.9106 | % | ss_rhi temp=-40 | 1.0455 | 1.9106 | met |
| bias current after a 0 to 1.08 V supply ramp, over its operating point (each ramp) | at least 0.95, at most 1.05 | 0.99968 |  | ss_rhi temp=-40 vdd=1.08 | 0.99968 | 1.0001 | met |
| cell area, OFCC and bias as one cell | at most 20000 | 14838 | um2 | the bounding box of ofcc | 14838 | 14838 | met |
| CMRR at 1 kHz of the three-OFCC transimpedance instrumentation amplifier, every sample | at least 60 | 35.756 | dB | tt vdd=1.08 sample 37 | 35.756 | 61.509 | missed |
| -3 dB bandwidth of the voltage transfer Vx/Vy | at least 100 | 1.5178 | MHz | ff_rhi temp=125 vdd=1.32 | 1.5178 | 4.1218 | missed (stretch) |
| input-referred voltage noise at Y, 10 kHz | no limit |  | nV/rtHz |  |  |  | not measured (stretch) |
| differential transimpedance of the amplifier against R1*R3/R2, every sample | at most 5 | 8.1295 | % | tt vdd=1.08 sample 11 | 0.052547 | 8.1295 | missed (stretch) |
| current transfer Iz+/Iw at 1 kHz with RF = 10 kOhm | at least 0.97, at most 1.03 | 1.0052 |  | ff_rlo temp=125 vdd=1.08 | 1.0012 | 1.0052 | met |
| current transfer -Iz-/Iw at 1 kHz with RF = 10 kOhm | at least 0.97, at most 1.03 | 1.0281 |  | ff_rhi temp=-40 vdd=1.32 | 0.98729 | 1.0281 | met |
