* predict_t: T, the loop gain of the Y-to-X follower of cell ofcc at 1 Hz and 1 kHz

* the app bench's set-up on ofcc_t.spice, the schematic netlist with the X buffer's
* inverting input cut from X (`xbx Y xfb X ...`, with Lfb X xfb 1G and Cfb xfb VSS 1).
* At DC the input follows X and at 1 Hz it is held, so abs(Vx/Vy) is the follower's
* open-loop gain with the W-X loop and the loads in place.
* canvey predict-check runs a copy at each corner, in which it replaces the lines that
* start with '.lib cornerMOSlv.lib', '.lib cornerRES.lib', '.temp' and '.param vdd'.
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
let t_1khz = nofig
ac lin 1 1 1
let t = mag(v(x) / v(y))
ac lin 1 1k 1k
let t_1khz = mag(v(x) / v(y))
if t lt nofig and t_1khz lt nofig
  echo "t = $&t"
  echo "t_1khz = $&t_1khz"
else
  echo "predict_t: t could not be measured: no figure is printed"
  quit 1
end
.endc
.end
