* predict_zt: Zt0 of cell ofcc, the open-loop transimpedance from X to W

* the zt bench's set-up on the schematic netlist. canvey predict-check runs a copy at
* each corner, in which it replaces the lines that start with '.lib cornerMOSlv.lib',
* '.lib cornerRES.lib', '.temp' and '.param vdd'.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.param vdd=1.2

.include ofcc.spice
.include ofcc_nodeset.spice

Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
xdut vmid x w vmid vmid 0 vdd 0 ofcc
Iin vmid xs dc 0 ac 1
Vix xs x 0
L1 w xs 1G

.control
set num_threads=1
let nofig = 1e99
let zt0_kohm = nofig
ac lin 1 10 10
let zt0_kohm = mag(v(w) / i(vix)) / 1e3
if zt0_kohm lt nofig
  echo "zt0_kohm = $&zt0_kohm"
else
  echo "predict_zt: zt0_kohm could not be measured: no figure is printed"
  quit 1
end
.endc
.end
