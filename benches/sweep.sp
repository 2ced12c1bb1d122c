* sweep: one sg13_lv_nmos or sg13_lv_pmos, for Canvey's gm/ID tables

* canvey tables runs a copy for each type, corner and temperature, in which it replaces
* the lines that start with '.lib cornerMOSlv.lib', '.temp', '.param is_pmos',
* '.param w_sweep' and 'set sweep_'. Every PMOS voltage has the opposite sign, so its
* tables hold VSG, VSD and VBS.
.lib cornerMOSlv.lib mos_tt
.temp 27
.param is_pmos=0
.param w_sweep=2u
.param lg=1u vsb=0

Vg g 0 0
Vd d 0 0
Vb b 0 {(2*is_pmos-1)*vsb}
.if (is_pmos == 1)
XM1 d g 0 b sg13_lv_pmos w={w_sweep} l={lg} ng=1 m=1
.else
XM1 d g 0 b sg13_lv_nmos w={w_sweep} l={lg} ng=1 m=1
.endif

.csparam is_pmos={is_pmos}

.control
set num_threads=1
set filetype=binary
set sweep_lengths = ( 0.13u 0.25u 0.5u 1u 2u 4u 5u )
set sweep_vsb = ( 0 0.2 0.4 0.6 )
set sweep_vend = 1.325
set sweep_vstep = 0.025
let sgn = 1 - 2 * is_pmos
let vend = sgn * $sweep_vend
let vstep = sgn * $sweep_vstep
let il = 0
foreach l $sweep_lengths
  let iv = 0
  foreach v $sweep_vsb
    alterparam lg = $l
    alterparam vsb = $v
    reset
    save v(g) v(d) v(b)
    if is_pmos = 1
      save @n.xm1.nsg13_lv_pmos[ids] @n.xm1.nsg13_lv_pmos[gm] @n.xm1.nsg13_lv_pmos[gds]
      save @n.xm1.nsg13_lv_pmos[gmb] @n.xm1.nsg13_lv_pmos[vth] @n.xm1.nsg13_lv_pmos[cgg]
      save @n.xm1.nsg13_lv_pmos[cgd] @n.xm1.nsg13_lv_pmos[cdd] @n.xm1.nsg13_lv_pmos[sid]
      save @n.xm1.nsg13_lv_pmos[sfl] @n.xm1.nsg13_lv_pmos[ige] @n.xm1.nsg13_lv_pmos[vdss]
    else
      save @n.xm1.nsg13_lv_nmos[ids] @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[gds]
      save @n.xm1.nsg13_lv_nmos[gmb] @n.xm1.nsg13_lv_nmos[vth] @n.xm1.nsg13_lv_nmos[cgg]
      save @n.xm1.nsg13_lv_nmos[cgd] @n.xm1.nsg13_lv_nmos[cdd] @n.xm1.nsg13_lv_nmos[sid]
      save @n.xm1.nsg13_lv_nmos[sfl] @n.xm1.nsg13_lv_nmos[ige] @n.xm1.nsg13_lv_nmos[vdss]
    end
    dc vg 0 $&vend $&vstep vd 0 $&vend $&vstep
* canvey reads sweep_<L index>_<VSB index>.raw
    set fn = sweep_{$&il}_{$&iv}.raw
    write $fn
    destroy all
    let iv = iv + 1
  end
  let il = il + 1
end
.endc
.end
