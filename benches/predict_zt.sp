* predict_zt: Zt0 of cell ofcc, the open-loop transimpedance from X to W
*
* The set-up of the zt bench (benches/zt.sch) on the schematic netlist: W is tied to
* X through L1 = 1 GH, a DC loop that sets the operating point and at 10 Hz an open
* one (63 GOhm). An ac current of 1 A flows from VMID into X through Iin; Vix reads
* the current into the X pin itself. Y, ZP and ZN sit at VMID, IBM is tied to VSS.
* zt0_kohm = abs(Vw/Ix) at 10 Hz, in kOhm, printed as `zt0_kohm = number`. A figure
* that cannot be measured stops the run with exit code 1 and no figure printed.
*
* Beside it in the run folder: ofcc.spice (build/netlist/ofcc.spice, from make netlist),
* ofcc_nodeset.spice (the .nodeset lines of benches/ofcc_nodeset.sym) and the kit's
* .spiceinit. `canvey predict-check` (canvey/predict_check.py) runs a copy of this deck
* at each corner: it replaces the lines that start with '.lib cornerMOSlv.lib',
* '.lib cornerRES.lib', '.temp' and '.param vdd'. As it stands, the deck runs at tt,
* 27 C, 1.2 V.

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
