| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| voltage transfer Vx/Vy at 1 kHz, 1 kOhm from X to mid-rail | at least 0.97, at most 1.03 | 1.0025 |  | ss_rlo temp=125 vdd=1.08 | 0.99994 | 1.0025 | met |
| current transfer Iz+/Iw at 1 kHz | at least 0.97, at most 1.03 | 1.0028 |  | ff_rlo temp=125 vdd=1.08 | 1.0007 | 1.0028 | met |
| current transfer -Iz-/Iw at 1 kHz (the fifth port) | at least 0.97, at most 1.03 | 0.98373 |  | ss_rhi temp=125 vdd=1.2 | 0.98373 | 1.0112 | met |
| open-loop transimpedance Vw/Ix at low frequency | at least 200 | 248.54 | kOhm | ff_rlo temp=125 vdd=1.32 | 248.54 | 4977.3 | met |
| supply current of the OFCC and its bias | at most 150 | 135.27 | uA | ff_rlo temp=125 vdd=1.32 | 25.449 | 135.27 | met |
| small-step overshoot at X with the feedback resistor from W to X: the W-X loop is stable | at most 20 | 15.835 | % | ss_rhi temp=-40 vdd=1.08 | 0.0021 | 15.835 | met |
| largest move of the bias current over a 1.08 to 1.32 V supply sweep, against 1.2 V | at most 5 |  | % |  |  |  | not measured |
| bias current after a 0 to 1.08 V supply ramp, over its operating point (each ramp) | at least 0.95, at most 1.05 |  |  |  |  |  | not measured |
| cell area, OFCC and bias as one cell | at most 20000 | 18373 | um2 | the bounding box of ofcc | 18373 | 18373 | met |
| CMRR at 1 kHz of the three-OFCC transimpedance instrumentation amplifier, every sample | at least 60 |  | dB |  |  |  | not measured |
| -3 dB bandwidth of the voltage transfer Vx/Vy | at least 100 | 1.3231 | MHz | ff_rhi temp=125 vdd=1.08 | 1.3231 | 4.0472 | missed (stretch) |
| input-referred voltage noise at Y, 10 kHz | no limit |  | nV/rtHz |  |  |  | not measured (stretch) |
| differential transimpedance of the amplifier against R1*R3/R2, every sample | at most 5 |  | % |  |  |  | not measured (stretch) |
| current transfer Iz+/Iw at 1 kHz with RF = 10 kOhm | at least 0.97, at most 1.03 | 1.0103 |  | ff_rlo temp=125 vdd=1.08 | 1.0014 | 1.0103 | met |
| current transfer -Iz-/Iw at 1 kHz with RF = 10 kOhm | at least 0.97, at most 1.03 | 0.98632 |  | ss_rhi temp=125 vdd=1.2 | 0.98632 | 1.0132 | met |
