| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| voltage transfer Vx/Vy at 1 kHz, 1 kOhm from X to mid-rail | at least 0.97, at most 1.03 | 1.0016 |  | ff_rlo temp=125 vdd=1.08 | 1 | 1.0016 | met |
| current transfer Iz+/Iw at 1 kHz | at least 0.97, at most 1.03 | 1.0027 |  | ff_rlo temp=125 vdd=1.08 | 1.0004 | 1.0027 | met |
| current transfer -Iz-/Iw at 1 kHz (the fifth port) | at least 0.97, at most 1.03 | 1.025 |  | ff_rhi temp=-40 vdd=1.32 | 0.98512 | 1.025 | met |
| open-loop transimpedance Vw/Ix at low frequency | at least 200 | 846.82 | kOhm | ff_rlo temp=125 vdd=1.08 | 846.82 | 18604 | met |
| supply current of the OFCC and its bias | at most 150 | 117.39 | uA | ff_rlo temp=125 vdd=1.32 | 27.165 | 117.39 | met |
| small-step overshoot at X with the feedback resistor from W to X: the W-X loop is stable | at most 20 | 17.729 | % | ss_rhi temp=-40 vdd=1.2 | 9.7408 | 17.729 | met |
| largest move of the bias current over a 1.08 to 1.32 V supply sweep, against 1.2 V | at most 5 | 1.9097 | % | ss_rhi temp=-40 | 1.0414 | 1.9097 | met |
| bias current after a 0 to 1.08 V supply ramp, over its operating point (each ramp) | at least 0.95, at most 1.05 | 1.0001 |  | ff_rlo temp=27 vdd=1.08 | 1 | 1.0001 | met |
| cell area, OFCC and bias as one cell | at most 20000 | 18890 | um2 | the bounding box of ofcc | 18890 | 18890 | met |
| CMRR at 1 kHz of the three-OFCC transimpedance instrumentation amplifier, every sample | at least 60 |  | dB |  |  |  | not measured |
| -3 dB bandwidth of the voltage transfer Vx/Vy | at least 100 | 4.603 | MHz | ss_rhi temp=-40 vdd=1.08 | 4.603 | 11.691 | missed (stretch) |
| input-referred voltage noise at Y, 10 kHz | no limit |  | nV/rtHz |  |  |  | not measured (stretch) |
| differential transimpedance of the amplifier against R1*R3/R2, every sample | at most 5 | 6.1465 | % | tt vdd=1.08 sample 6 | 0.11581 | 6.1465 | missed (stretch) |
| current transfer Iz+/Iw at 1 kHz with RF = 10 kOhm | at least 0.97, at most 1.03 | 1.0122 |  | ff_rlo temp=125 vdd=1.08 | 1.0009 | 1.0122 | met |
| current transfer -Iz-/Iw at 1 kHz with RF = 10 kOhm | at least 0.97, at most 1.03 | 1.0264 |  | ff_rhi temp=-40 vdd=1.32 | 0.98935 | 1.0264 | met |
| load current at W, sourced and sunk, with beta, alpha, gamma within 3 % and Zt at 1 kHz at 200 kOhm or more | at least 25 |  | uA |  |  |  | not measured |
| load current at X, sourced and sunk, with beta, alpha, gamma within 3 % and Zt at 1 kHz at 200 kOhm or more | at least 25 |  | uA |  |  |  | not measured |
| load current at W, sourced and sunk, with R2 g_W, 1 - beta and R1/Zt within 1e-4, the W follower within 1e-3 and each output device at a tenth of idle | at least 10 |  | uA |  |  |  | not measured |
| ZP3's peak to peak from 1.5 to 2 us after a 0.1 uA step into X1, against the step, every sample | at most 10 | 11.989 | % | tt vdd=1.08 sample 17 | 0 | 11.989 | missed |
