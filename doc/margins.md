# Margins

Each binding row of the specification and the project's own rows (alpha_rf10k, gamma_rf10k,
the range rows and ia_settle) at its worst point, on the extracted cell of commit 5562a50,
with cascode compensation (the sign-off of `bash .ci/run` on a fresh clone, 8 cores). The
margin is the distance to the nearer limit. Its share is taken of the band, max - min, for a
two-sided row, and of the limit itself for a one-sided row, so that zt0's 323 % means a worst
value 4.2 times its minimum. The table is the output of `canvey margins` on that run's
spec/values.csv.

| row | limit | unit | worst | where | margin | share of band | points | status |
|---|---|---|---|---|---|---|---|---|
| beta | 0.97 to 1.03 |  | 1.0016 | ff_rlo temp=125 vdd=1.08 | 0.02844 | 47.4 % | 45 | met |
| alpha | 0.97 to 1.03 |  | 1.0027 | ff_rlo temp=125 vdd=1.08 | 0.02735 | 45.6 % | 45 | met |
| gamma | 0.97 to 1.03 |  | 1.025 | ff_rhi temp=-40 vdd=1.32 | 0.00496 | 8.3 % | 45 | met |
| zt0 | at least 200 | kOhm | 846.82 | ff_rlo temp=125 vdd=1.08 | 646.8 | 323.4 % | 45 | met |
| idd | at most 150 | uA | 117.39 | ff_rlo temp=125 vdd=1.32 | 32.61 | 21.7 % | 45 | met |
| overshoot | at most 20 | % | 17.729 | ss_rhi temp=-40 vdd=1.2 | 2.271 | 11.4 % | 45 | met |
| ibias_dev | at most 5 | % | 1.9097 | ss_rhi temp=-40 | 3.09 | 61.8 % | 15 | met |
| startup | 0.95 to 1.05 |  | 1.0001 | ff_rlo temp=27 vdd=1.08 | 0.04992 | 49.9 % | 15 | met |
| area | at most 20000 | um2 | 18890 | the bounding box of ofcc | 1110 | 5.5 % | 1 | met |
| cmrr | at least 60 | dB | | | | | 0 | not measured (0 of 40 points; tt vdd=1.08 sample 1, tt vdd=1.08 sample 10, tt vdd=1.08 sample 11) |
| alpha_rf10k | 0.97 to 1.03 |  | 1.0122 | ff_rlo temp=125 vdd=1.08 | 0.01779 | 29.6 % | 45 | met |
| gamma_rf10k | 0.97 to 1.03 |  | 1.0264 | ff_rhi temp=-40 vdd=1.32 | 0.00356 | 5.9 % | 45 | met |
| linear_w_ua | at least 25 | uA | | | | | 0 | not measured (0 of 15 points; ff_rhi temp=-40 vdd=1.08, ff_rhi temp=125 vdd=1.08, ff_rhi temp=27 vdd=1.08) |
| linear_x_ua | at least 25 | uA | | | | | 0 | not measured (0 of 15 points; ff_rhi temp=-40 vdd=1.08, ff_rhi temp=125 vdd=1.08, ff_rhi temp=27 vdd=1.08) |
| precision_w_ua | at least 10 | uA | | | | | 0 | not measured (0 of 15 points; ff_rhi temp=-40 vdd=1.08, ff_rhi temp=125 vdd=1.08, ff_rhi temp=27 vdd=1.08) |
| ia_settle | at most 10 | % | 11.989 | tt vdd=1.08 sample 17 | -1.989 | -19.9 % | 40 | missed |

The tightest rows met are gamma_rf10k (5.9 %), area (5.5 %) and gamma (8.3 %); the gamma rows
bind at ff_rhi, -40 C, 1.32 V. The overshoot row's figure is that of the rising edge of a
10 mV step at Y, the step bench's. Against the cell of commit d1e9979 cascode compensation
moved it from 15.22 to 17.73 % and the area from 18702 to 18890 um2 (Sizing and predictions,
sections The compensation and The overshoot row). cmrr misses (The instrumentation amplifier
and its CMRR) but reads not measured here: six samples had not settled and printed no
`cmrr_db`, and signoff then writes none of the row's points to spec/values.csv, as it does
for the three range rows (spec/README.md). ia_settle misses in those six samples. The bench's
own figures miss all three range rows (Current and voltage ranges).

## Supply

The supply current at tt, 27 C, 1.2 V is 55.48 uA after extraction (the run above; 55.50 uA
on the five-well cell of commit 18b1a37), against 54.28 uA predicted by `canvey predict` from
its branches and the 65 uA budget of the plan. The worst point is ff_rlo, 125 C, 1.32 V at
117.39 uA, 2.12 times typical. By branch, predicted
at tt, 27 C, 1.2 V (`canvey predict`, commit 18b1a37):

| branch | devices | uA |
|---|---|---|
| bias core | MB3, MB4 | 2.18 |
| cascode bias vcn, vcp | MD1, MBCP | 2.27 |
| output cascode bias vcno, vcpo | MD4, MBCPO | 2.25 |
| class-AB bias | MD3 | 2.17 |
| X stage, first stage tops | xbx's MTOP1, MTOP2 | 12.72 |
| X stage, output | xbx's output stage | 4.20 |
| Zt node copy | MZP | 1.05 |
| W stage, first stage tops | xbw's MTOP1, MTOP2 | 12.72 |
| W stage, output | xbw's output stage | 4.20 |
| ZP copy | MPP | 4.20 |
| ZN branches | MQP, MQPM, MNPO | 6.33 |
| sum | | 54.28 |

## Area

The cell is 89.54 x 210.97 um (18890 um2). Cz in one NWell made it 89.54 x 208.87 um
(18702 um2, commit 67f47fe) from the five-well cell's 89.54 x 219.59 um (19662 um2), and
cascode compensation, with wider and more compensation gates in the NMOS rows, added 2.1 um
of height (commit 34e3075). Cz's 20 gates stand in
one block of five rows of four (x1/XCz, 82.54 x 109.90 um inside its ring). The rows' guard
rings are abutted, so one NWell on X holds every gate inside one outer ring, and the ring
bars shared by neighbouring rows are the well's ties. The well's junction therefore loads X
and never the Zt node. A denser block, in which the kit generator's rows share their gate
contacts (82.54 x 103.74 um), failed LU.a, since P+ Activ in the middle fingers of the rows
lay more than 20 um from any tie, so every row keeps a tie bar above and below it.

Areas by the lines of the plan's area budget, from build/gds/ofcc.placement (the boxes of
the devices' guard rings) after `make layout` at commit 5562a50, summed with

    awk '!/^#/ {a = $5 * $6; if ($1 ~ /XCz/) cz += a; else if ($1 ~ /^x2\//) bias += a;
         else core += a} END {print cz, core, bias}' build/gds/ofcc.placement

| line | devices | device boxes | plan's line |
|---|---|---|---|
| Cz | x1/XCz, 20 gates in one ring | 9071 um2 | 8500 um2 |
| core | the other 56 devices of x1 | 1524 um2 | 6000 um2 |
| bias | the 23 devices of x2, with the two rppd bars | 566 um2 | 1500 um2 |
| wiring and ports | the rest of the cell | 7729 um2 | 3000 um2 |
| cell | | 18890 um2 | 19000 um2 |

The wiring line holds everything outside the device boxes: the routing channels above and
below each row, the power straps at both sides, the gaps between boxes and the empty ends of
the rows that are shorter than the cell is wide. Cz's row, with its two channels, runs from
the top of the rppd row's box (y = 60.11 um) to the bottom of the PMOS row above it (177.15
um), which is 117.04 um or 10480 um2 across the cell. In the five-well cell of commit
18b1a37 the same span was 127.76 um (11440 um2), so the block saves 10.72 um of height, the
four channel pairs and gaps between the old parts. The core and bias rows take the other
8410 um2 (8222 um2 before cascode compensation).

Cz is 571 um2 (6.7 %) over its line. The 20 gates alone take 8000 um2, and the source and
drain columns, the tie bars and the ring bring the block to 9071 um2, as the plan's estimate
of some 9000 um2 says. The core and the bias are far under their lines, while the wiring is
2.6 times its own, since the row-by-row placement leaves a channel pair to every row. The
cell is 1110 um2 under the 20000 um2 limit and 110 um2 under the 19000 um2 the project draws
to.
