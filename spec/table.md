| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| voltage transfer Vx/Vy at 1 kHz, 1 kOhm from X to mid-rail | at least 0.97, at most 1.03 | 1.002 |  | ss_rlo temp=125 vdd=1.08 | 1.0001 | 1.002 | met |
| current transfer Iz+/Iw at 1 kHz | at least 0.97, at most 1.03 | 1.0022 |  | ff_rlo temp=125 vdd=1.08 | 1.0006 | 1.0022 | met |
| current transfer -Iz-/Iw at 1 kHz (the fifth port) | at least 0.97, at most 1.03 | 1.0199 |  | ff_rhi temp=-40 vdd=1.32 | 0.98379 | 1.0199 | met |
| open-loop transimpedance Vw/Ix at low frequency | at least 200 | 378.24 | kOhm | ff_rlo temp=125 vdd=1.32 | 378.24 | 6939.3 | met |
| supply current of the OFCC and its bias | at most 150 | 132.17 | uA | ff_rlo temp=125 vdd=1.32 | 28.698 | 132.17 | met |
| small-step overshoot at X with the feedback resistor from W to X: the W-X loop is stable | at most 20 | 22.282 | % | ss_rhi temp=-40 vdd=1.08 | 0.0057 | 22.282 | missed |
| largest move of the bias current over a 1.08 to 1.32 V supply sweep, against 1.2 V | at most 5 | 2.4456 | % | ss_rlo temp=125 | 1.2277 | 2.4456 | met |
| bias current after a 0 to 1.08 V supply ramp, over its operating point (each ramp) | at least 0.95, at most 1.05 | 1.0001 |  | ss_rhi temp=27 vdd=1.08 | 0.99994 | 1.0001 | met |
| cell area, OFCC and bias as one cell | at most 20000 | 18559 | um2 | the bounding box of ofcc | 18559 | 18559 | met |
| CMRR at 1 kHz of the three-OFCC transimpedance instrumentation amplifier, every sample | at least 60 |  | dB |  |  |  | not measured |
| -3 dB bandwidth of the voltage transfer Vx/Vy | at least 100 | 1.6859 | MHz | ff_rhi temp=125 vdd=1.32 | 1.6859 | 4.6416 | missed (stretch) |
| input-referred voltage noise at Y, 10 kHz | no limit |  | nV/rtHz |  |  |  | not measured (stretch) |
| differential transimpedance of the amplifier against R1*R3/R2, every sample | at most 5 |  | % |  |  |  | not measured (stretch) |
| current transfer Iz+/Iw at 1 kHz with RF = 10 kOhm | at least 0.97, at most 1.03 | 1.0085 |  | ff_rlo temp=125 vdd=1.08 | 1.0011 | 1.0085 | met |
| current transfer -Iz-/Iw at 1 kHz with RF = 10 kOhm | at least 0.97, at most 1.03 | 1.0213 |  | ff_rhi temp=-40 vdd=1.32 | 0.98725 | 1.0213 | met |
