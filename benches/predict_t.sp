* predict_t: T, the loop gain of the Y-to-X follower of cell ofcc at 1 Hz
*
* The set-up of the app bench (benches/app.sch) on a copy of the schematic netlist,
* ofcc_t.spice, in which the X buffer's inverting input is cut from X: ofcc_core's
* line `xbx Y X X ...` reads `xbx Y xfb X ...`, and ofcc_core holds Lfb X xfb 1G and
* Cfb xfb VSS 1. At DC the inverting input follows X (the operating point is the
* closed loop's); at 1 Hz it is held (6.3 GOhm in series, 0.16 Ohm to VSS), so
* T = abs(Vx/Vy) at 1 Hz is the open-loop gain of the follower with the W-X loop
* (RF and the 1 kOhm to VMID) and the loads in place. Printed as `t = number`, a
* ratio. A figure that cannot be measured stops the run with exit code 1 and no
* figure printed.
*
* Beside it in the run folder: ofcc_t.spice (written by canvey predict-check from
* build/netlist/ofcc.spice), ofcc_nodeset.spice (the .nodeset lines of
* benches/ofcc_nodeset.sym) and the kit's .spiceinit. `canvey predict-check`
* (canvey/predict_check.py) runs a copy of this deck at each corner: it replaces the
* lines that start with '.lib cornerMOSlv.lib', '.lib cornerRES.lib', '.temp' and
* '.param vdd'. As it stands, the deck runs at tt, 27 C, 1.2 V.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.param vdd=1.2

.include ofcc_t.spice
.include ofcc_nodeset.spice

Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vy y vmid dc 0 ac 1
xdut y x wo zp zn 0 vdd 0 ofcc
Vw wo w 0
Rf w x {rf}
Rx x vmid 1k
Vzp zp vmid 0
Vzn zn vmid 0

.control
set num_threads=1
let nofig = 1e99
let t = nofig
ac lin 1 1 1
let t = mag(v(x) / v(y))
if t lt nofig
  echo "t = $&t"
else
  echo "predict_t: t could not be measured: no figure is printed"
  quit 1
end
.endc
.end
