* cz_cv: one gate of the Zt node's capacitor XCz, its capacitance and conductance at its bias

* gate on the Zt node, source, drain and well on X, with vgx across them (about 0 V in the
* cell, near flat band). canvey runs a copy in which it replaces the lines that start with
* '.lib cornerMOSlv.lib', '.temp' and '.param w_cz'.
.lib cornerMOSlv.lib mos_tt
.temp 27
.param w_cz=20u l_cz=20u vx=0.6 vgx=0

Vx x 0 {vx}
Vg zt 0 dc {vx + vgx} ac 1
XCz x zt x x sg13_lv_pmos w={w_cz} l={l_cz} ng=1 m=1

.control
set num_threads=1
let nofig = 1e99
let cz_pf = nofig
let gz_ns = nofig
ac lin 1 1k 1k
let y = -i(vg)
let cz_pf = imag(y) / (2 * pi * 1e3) * 1e12
let gz_ns = real(y) * 1e9
if cz_pf lt nofig
  echo "cz_pf = $&cz_pf"
  echo "gz_ns = $&gz_ns"
else
  echo "cz_cv: no admittance: no figure is printed"
  quit 1
end
.endc
.end
