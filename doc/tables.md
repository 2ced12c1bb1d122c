# gm/ID tables

Canvey sizes from its own sweeps of the kit's devices.
`make tables` (`canvey tables`) runs benches/sweep.sp once for each type, corner and
temperature and writes build/tables/{nmos,pmos}_{corner}_{temp}.npz.

## What a table holds

- Devices: sg13_lv_nmos and sg13_lv_pmos, W = 2 um, ng = 1, source at 0 V.
- Runs: 18, for nmos and pmos at tt, ff and ss (cornerMOSlv.lib) and -40, 27 and 125 C; one
  ngspice process a run, one thread and one folder each, in a process pool of one worker a
  core (`-j N` for fewer). A progress line ends each run: `tables: k of 18: TYPE CORNER T C`.
- Grid: L = 0.13, 0.25, 0.5, 1, 2, 4, 5 um; VSB = 0, 0.2, 0.4, 0.6 V; VGS and VDS from 0 to
  1.325 V in 25 mV steps (54 points each, so that 1.32 V is inside). 81,648 points a table,
  1,469,664 in all. For the PMOS the axes are VSG, VSD and VBS, and every value a magnitude.
- Quantities, float32 at every point: `id_w` (A/m), `gm_id` (1/V), `gm_gds`, `gmb_w` (S/m),
  `vth` (V), `cgg_w`, `cgd_w`, `cdd_w` (F/m), `sid_w` (thermal noise current density,
  A^2/Hz per m), `sfl_w` (flicker noise current density at 1 Hz, A^2/Hz per m, as PSP 103
  reports `sfl`), `ig_w` (gate tunnelling current, A/m) and `vdss` (the model's drain
  saturation voltage, V). At VDS = 0 the drain current is nil and gm/ID is stored as 0.
  canvey.predict reads `ig_w` for the gate leakage of the Zt node's MOS capacitor and
  `vdss` for the saturation check of `canvey size`.
- Record: the kit (the CHANGELOG's first heading and a hash of cornerMOSlv.lib,
  sg13g2_moslv_mod.lib, sg13g2_moslv_parm.lib and psp103.osdi), device type, model name,
  corner, the temperature asked and the one that ngspice reports, W, the grid and the
  command that made it.

`make tables` remakes the set only when benches/sweep.sp, canvey/tables.py or one of those
kit files is newer than build/tables/tables.done. A failed ngspice run stops the build with
the last lines of its log; the tables are moved into build/tables only once all 18 are
written, so a failed build leaves the earlier set as it was and none of its own.

## Looking a size up

    from canvey import tables
    t = tables.load("nmos", "ss", 125)           # checks type, corner and temperature
    t.at("id_w", 1e-6, vgs=0.5, vds=0.3)         # a quantity at (L, VGS, VDS, VSB = 0)
    t.at_gm_id("id_w", 15, 1e-6, vds=0.3)        # ID/W where gm/ID = 15 1/V
    t.vgs_at_gm_id(15, 1e-6, vds=0.3)            # the VGS there

Units are SI (m, V). `gm_w` and `gds_w` are derived at lookup. The lookup interpolates
linearly in log L, VSB, VDS and VGS, and in log value for `id_w`, `sid_w` and `sfl_w`,
which are exponential in weak inversion. `at_gm_id` takes the VGS on the strong-inversion
side of the gm/ID peak. A lookup outside the grid fails with the axis and the value; a
gm/ID above the peak or below the smallest value fails with both numbers. A load whose file
is missing, garbled or lacks a field, or whose type, corner or temperature (asked, or as
ngspice reported it, within 0.01 C) is not the one asked for, fails with that name.
`canvey size`, `canvey predict` and `canvey predict-check` first read all 18 tables in full
(`tables.check_tables`, under half a second) and stop, naming every table that is missing,
truncated, garbled, of another grid or built on another kit, before any long work.

Example, the question of the issue that asked for the tables ("what W gives gm/ID 15 at
L = 1 um, VDS 0.3 V, ss, 125 C"): ID/W = 0.675 A/m at VGS = 0.264 V, so 10 uA needs
W = 14.8 um; gm/gds there is 20.1. At tt, 27 C the same gm/ID gives 1.74 A/m.
(Tables of `make tables` at commit 3a3fe49, looked up with the lines above.)

## Against ngspice

tests/test_tables.py compares the lookup with an ngspice operating point of one device
(W = 2 um, m = 2, L = 1 um, VSB = 0.1 V, tt, 27 C) at two points off the grid, and holds ID and
gm to 3 %. The figures below come from the fixture tables of commit 3a3fe49 and the test's
own ngspice deck:

| device | VGS, VDS (V) | ID: table / ngspice | gm: table / ngspice |
|---|---|---|---|
| nmos | 0.213, 0.412 (weak) | 386.9 / 388.5 nA (-0.40 %) | 10.98 / 11.11 uS (-1.16 %) |
| nmos | 0.787, 0.613 (strong) | 178.0 / 178.0 uA (-0.02 %) | 653.9 / 653.8 uS (+0.01 %) |
| pmos | 0.213, 0.412 (weak) | 3.566 / 3.525 nA (+1.17 %) | 113.5 / 112.4 nS (+1.01 %) |
| pmos | 0.787, 0.613 (strong) | 29.29 / 29.30 uA (-0.03 %) | 133.8 / 133.7 uS (+0.07 %) |

The other type's table misses each of these currents by more than 50 %, and a factor of 2
misses by 100 %, so a swapped type or a lost factor of 2 cannot pass.

## Time and size (D9)

`make bench` builds all 18 tables on 1 and on 2 workers, each in a folder of its own, and
times the sizer and the predictor on them. At commit 42cb566 on the 8-core machine, with two
other jobs running (`make bench`):

| run | seconds | peak MB |
|---|---|---|
| `canvey tables -j 1` | 38.3 | 41 |
| `canvey tables -j 2` | 19.3 | 41 |
| `canvey size` | 5.1 | 224 |
| `canvey size --bias` | 6.8 | 224 |
| `canvey predict --all` | 5.4 | 219 |

The peak is that of the largest single process; the sizer and the predictor fork one worker
a core for the 45 points, and each worker shares the parent's tables until it writes. Before
commit 2430a13 the same runs took 80.9, 113.8 and 81.7 s and 648, 707 and 680 MB (the
Makefile of commit 679621c on commit 7cbcceb), most of it 3.35 million single-point lookups
through numpy and 126 loads of the same tables. The tables hold 1,469,664 points in 58.8 MB,
18 % over the plan's estimate of about 50 MB, because `ig_w` and `vdss` were added to every
point.

## Charts

The classic gm/ID charts at 27 C, VDS = 0.6 V, VSB = 0, for L = 0.13, 0.5, 1 and 4 um:
ID/W (log) and gm/gds against gm/ID, tt solid, ff dashed, ss dotted. Made by
`canvey tables --out build/tables --plot doc/tables` (`make charts`) on the tables of
commit 3a3fe49.

![sg13_lv_nmos](tables/gmid_nmos.png)

![sg13_lv_pmos](tables/gmid_pmos.png)
