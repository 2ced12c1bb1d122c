* predict_op: the operating point of every MOS device of cell ofcc, and beta, alpha, gamma

* the app bench's set-up on the schematic netlist. canvey predict-check runs a copy at
* each corner, in which it replaces the lines that start with '.lib cornerMOSlv.lib',
* '.lib cornerRES.lib', '.temp', '.param vdd', 'set predict_nmos' and 'set predict_pmos'.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.param vdd=1.2

.include ofcc.spice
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
set predict_nmos = ( x1.xbx.xmtail x1.xbw.xmtail )
set predict_pmos = ( x1.xbx.xmtop1 x1.xbw.xmtop1 )
let nofig = 1e99
let idd_ua = nofig
let beta = nofig
let alpha = nofig
let gamma = nofig

* a device that ngspice lacks gives an error line and no value, and predict-check
* fails on either
op
foreach d $predict_nmos
  print @n.xdut.{$d}.nsg13_lv_nmos[ids] @n.xdut.{$d}.nsg13_lv_nmos[gm]
end
foreach d $predict_pmos
  print @n.xdut.{$d}.nsg13_lv_pmos[ids] @n.xdut.{$d}.nsg13_lv_pmos[gm]
end
let idd_ua = -i(vdd) * 1e6

* 1 kHz, one point, so the vectors are scalars and read without an index
ac lin 1 1k 1k
unlet r_beta r_alpha r_gamma
let r_beta = v(x) / v(y)
let r_alpha = i(vzp) / i(vw)
let r_gamma = -i(vzn) / i(vw)
let beta = mag(r_beta) * real(r_beta) / abs(real(r_beta))
let alpha = mag(r_alpha) * real(r_alpha) / abs(real(r_alpha))
let gamma = mag(r_gamma) * real(r_gamma) / abs(real(r_gamma))

let ok = (idd_ua lt nofig) and (beta lt nofig) and (alpha lt nofig) and (gamma lt nofig)
if ok eq 1
  let one_minus_beta = 1 - beta
  let one_minus_alpha = 1 - alpha
  echo "idd_ua = $&idd_ua"
  echo "beta = $&beta"
  echo "alpha = $&alpha"
  echo "gamma = $&gamma"
  echo "one_minus_beta = $&one_minus_beta"
  echo "one_minus_alpha = $&one_minus_alpha"
else
  echo "predict_op: a figure could not be measured: no figure is printed"
  quit 1
end
.endc
.end
