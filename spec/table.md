| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| voltage transfer Vx/Vy at 1 kHz, 1 kOhm from X to mid-rail | at least 0.97, at most 1.03 | 1.0016 |  | ff_rlo temp=125 vdd=1.08 | 1.0001 | 1.0016 | met |
| current transfer Iz+/Iw at 1 kHz | at least 0.97, at most 1.03 | 1.0026 |  | ff_rlo temp=125 vdd=1.08 | 1.0004 | 1.0026 | met |
| current transfer -Iz-/Iw at 1 kHz (the fifth port) | at least 0.97, at most 1.03 | 1.0251 |  | ff_rhi temp=-40 vdd=1.32 | 0.98506 | 1.0251 | met |
| open-loop transimpedance Vw/Ix at low frequency | at least 200 | 846.91 | kOhm | ff_rlo temp=125 vdd=1.08 | 846.91 | 18596 | met |
| supply current of the OFCC and its bias | at most 150 | 117.44 | uA | ff_rlo temp=125 vdd=1.32 | 27.173 | 117.44 | met |
| small-step overshoot at X with the feedback resistor from W to X: the W-X loop is stable | at most 20 | 14.963 | % | ss_rhi temp=-40 vdd=1.08 | 4.4095 | 14.963 | met |
| largest move of the bias current over a 1.08 to 1.32 V supply sweep, against 1.2 V | at most 5 | 1.9106 | % | ss_rhi temp=-40 | 1.0444 | 1.9106 | met |
| bias current after a 0 to 1.08 V supply ramp, over its operating point (each ramp) | at least 0.95, at most 1.05 | 0.99967 |  | tt temp=-40 vdd=1.08 | 0.99967 | 1.0003 | met |
| cell area, OFCC and bias as one cell | at most 20000 | 19662 | um2 | the bounding box of ofcc | 19662 | 19662 | met |
| CMRR at 1 kHz of the three-OFCC transimpedance instrumentation amplifier, every sample | at least 60 | 39.749 | dB | tt vdd=1.08 sample 30 | 39.749 | 82.959 | missed |
| -3 dB bandwidth of the voltage transfer Vx/Vy | at least 100 | 5.1617 | MHz | ss_rhi temp=-40 vdd=1.08 | 5.1617 | 14.507 | missed (stretch) |
| input-referred voltage noise at Y, 10 kHz | no limit |  | nV/rtHz |  |  |  | not measured (stretch) |
| differential transimpedance of the amplifier against R1*R3/R2, every sample | at most 5 | 9.7203 | % | tt vdd=1.08 sample 31 | 0.074062 | 9.7203 | missed (stretch) |
| current transfer Iz+/Iw at 1 kHz with RF = 10 kOhm | at least 0.97, at most 1.03 | 1.0121 |  | ff_rlo temp=125 vdd=1.08 | 1.0009 | 1.0121 | met |
| current transfer -Iz-/Iw at 1 kHz with RF = 10 kOhm | at least 0.97, at most 1.03 | 1.0265 |  | ff_rhi temp=-40 vdd=1.32 | 0.98925 | 1.0265 | met |
