v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {range: the current and voltage ranges of cell ofcc at its W and X stages} -40 -640 0 0 0.5 0.5 {}
C {vsource.sym} 0 -400 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} 0 -430 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 -370 0 0 {name=l2 lab=GND}
C {vsource.sym} 100 -400 0 0 {name=Vmid value=\{vdd/2\}}
C {lab_pin.sym} 100 -430 0 0 {name=p3 sig_type=std_logic lab=vmid}
C {gnd.sym} 100 -370 0 0 {name=l4 lab=GND}
C {vsource.sym} 200 -400 0 0 {name=Vy value="dc 0 ac 1"}
C {lab_pin.sym} 200 -430 0 0 {name=p5 sig_type=std_logic lab=y}
C {lab_pin.sym} 200 -370 0 0 {name=p6 sig_type=std_logic lab=vmid}
T {supply, VMID = vdd/2, Y = VMID + ac 1} -40 -480 0 0 0.25 0.25 {}
T {xdut, RF = rf, Rx = 1 kOhm to Exr (VMID, or Y in the Y sweep), loads Iw and Ix} 460 -500 0 0 0.3 0.3 {}
C {ofcc.sym} 560 -320 0 0 {name=xdut}
C {lab_pin.sym} 480 -360 0 0 {name=p7 sig_type=std_logic lab=y}
C {lab_pin.sym} 480 -320 0 0 {name=p8 sig_type=std_logic lab=xp}
C {gnd.sym} 480 -280 0 0 {name=l9 lab=GND}
C {lab_pin.sym} 640 -360 0 1 {name=p10 sig_type=std_logic lab=wo}
C {lab_pin.sym} 640 -320 0 1 {name=p11 sig_type=std_logic lab=zp}
C {lab_pin.sym} 640 -280 0 1 {name=p12 sig_type=std_logic lab=zn}
C {lab_pin.sym} 560 -420 0 0 {name=p13 sig_type=std_logic lab=vdd}
C {gnd.sym} 560 -220 0 0 {name=l14 lab=GND}
C {vsource.sym} 760 -400 0 0 {name=Vxa value=0}
C {lab_pin.sym} 760 -430 0 0 {name=p15 sig_type=std_logic lab=x}
C {lab_pin.sym} 760 -370 0 0 {name=p16 sig_type=std_logic lab=xp}
C {vsource.sym} 860 -400 0 0 {name=Vw value=0}
C {lab_pin.sym} 860 -430 0 0 {name=p17 sig_type=std_logic lab=wo}
C {lab_pin.sym} 860 -370 0 0 {name=p18 sig_type=std_logic lab=w}
C {isource.sym} 960 -400 0 0 {name=Iw value="dc 0"}
C {lab_pin.sym} 960 -430 0 0 {name=p19 sig_type=std_logic lab=w}
C {lab_pin.sym} 960 -370 0 0 {name=p20 sig_type=std_logic lab=vmid}
C {vsource.sym} 1060 -400 0 0 {name=Vwx value=0}
C {lab_pin.sym} 1060 -430 0 0 {name=p21 sig_type=std_logic lab=w}
C {lab_pin.sym} 1060 -370 0 0 {name=p22 sig_type=std_logic lab=wr}
C {res.sym} 1160 -400 0 0 {name=Rf value=\{rf\}}
C {lab_pin.sym} 1160 -430 0 0 {name=p23 sig_type=std_logic lab=wr}
C {lab_pin.sym} 1160 -370 0 0 {name=p24 sig_type=std_logic lab=x}
C {res.sym} 1260 -400 0 0 {name=Rx value=1k}
C {lab_pin.sym} 1260 -430 0 0 {name=p25 sig_type=std_logic lab=x}
C {lab_pin.sym} 1260 -370 0 0 {name=p26 sig_type=std_logic lab=xr}
C {vcvs.sym} 1360 -400 0 0 {name=Exr value=0}
C {lab_pin.sym} 1360 -430 0 0 {name=p27 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1360 -370 0 0 {name=p28 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1320 -420 0 0 {name=p35 sig_type=std_logic lab=y}
C {lab_pin.sym} 1320 -380 0 0 {name=p36 sig_type=std_logic lab=vmid}
C {isource.sym} 1460 -400 0 0 {name=Ix value="dc 0 ac 0"}
C {lab_pin.sym} 1460 -430 0 0 {name=p29 sig_type=std_logic lab=x}
C {lab_pin.sym} 1460 -370 0 0 {name=p30 sig_type=std_logic lab=vmid}
C {vsource.sym} 1560 -400 0 0 {name=Vzp value=0}
C {lab_pin.sym} 1560 -430 0 0 {name=p31 sig_type=std_logic lab=zp}
C {lab_pin.sym} 1560 -370 0 0 {name=p32 sig_type=std_logic lab=vmid}
C {vsource.sym} 1660 -400 0 0 {name=Vzn value=0}
C {lab_pin.sym} 1660 -430 0 0 {name=p33 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1660 -370 0 0 {name=p34 sig_type=std_logic lab=vmid}
T {copies of the class-AB output devices of xbw and xbx, read by Vaw* and Vax*} 460 -60 0 0 0.3 0.3 {}
C {bsource.sym} 560 120 0 0 {name=Bgwp VAR=V FUNC="v(xdut.x1.gpw)"}
C {lab_pin.sym} 560 90 0 0 {name=p40 sig_type=std_logic lab=gwp}
C {gnd.sym} 560 150 0 0 {name=l41}
C {bsource.sym} 660 120 0 0 {name=Bdwp VAR=V FUNC="v(xdut.x1.xbw.op)"}
C {lab_pin.sym} 660 90 0 0 {name=p42 sig_type=std_logic lab=swp}
C {gnd.sym} 660 150 0 0 {name=l43}
C {vsource.sym} 760 120 0 0 {name=Vawp value=0}
C {lab_pin.sym} 760 90 0 0 {name=p44 sig_type=std_logic lab=dwp}
C {lab_pin.sym} 760 150 0 0 {name=p45 sig_type=std_logic lab=swp}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 280 0 0 {name=Mwp w=\{w_op\} l=\{l_o\} ng=\{ng_u\} m=\{m_out\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 310 0 1 {name=p46 sig_type=std_logic lab=dwp}
C {lab_pin.sym} 640 280 0 0 {name=p47 sig_type=std_logic lab=gwp}
C {lab_pin.sym} 680 250 0 1 {name=p48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 280 0 1 {name=p49 sig_type=std_logic lab=vdd}
C {bsource.sym} 920 120 0 0 {name=Bgwn VAR=V FUNC="v(xdut.x1.gnw)"}
C {lab_pin.sym} 920 90 0 0 {name=p50 sig_type=std_logic lab=gwn}
C {gnd.sym} 920 150 0 0 {name=l51}
C {bsource.sym} 1020 120 0 0 {name=Bdwn VAR=V FUNC="v(xdut.x1.xbw.on)"}
C {lab_pin.sym} 1020 90 0 0 {name=p52 sig_type=std_logic lab=swn}
C {gnd.sym} 1020 150 0 0 {name=l53}
C {vsource.sym} 1120 120 0 0 {name=Vawn value=0}
C {lab_pin.sym} 1120 90 0 0 {name=p54 sig_type=std_logic lab=swn}
C {lab_pin.sym} 1120 150 0 0 {name=p55 sig_type=std_logic lab=dwn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 280 0 0 {name=Mwn w=\{w_on\} l=\{l_o\} ng=\{ng_u\} m=\{m_out\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 250 0 1 {name=p56 sig_type=std_logic lab=dwn}
C {lab_pin.sym} 1000 280 0 0 {name=p57 sig_type=std_logic lab=gwn}
C {gnd.sym} 1040 310 0 0 {name=l58}
C {gnd.sym} 1040 280 0 0 {name=l59}
C {bsource.sym} 1280 120 0 0 {name=Bgxp VAR=V FUNC="v(xdut.x1.gpx)"}
C {lab_pin.sym} 1280 90 0 0 {name=p60 sig_type=std_logic lab=gxp}
C {gnd.sym} 1280 150 0 0 {name=l61}
C {bsource.sym} 1380 120 0 0 {name=Bdxp VAR=V FUNC="v(xdut.x1.xbx.op)"}
C {lab_pin.sym} 1380 90 0 0 {name=p62 sig_type=std_logic lab=sxp}
C {gnd.sym} 1380 150 0 0 {name=l63}
C {vsource.sym} 1480 120 0 0 {name=Vaxp value=0}
C {lab_pin.sym} 1480 90 0 0 {name=p64 sig_type=std_logic lab=dxp}
C {lab_pin.sym} 1480 150 0 0 {name=p65 sig_type=std_logic lab=sxp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 280 0 0 {name=Mxp w=\{w_op\} l=\{l_o\} ng=\{ng_u\} m=\{m_out\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 310 0 1 {name=p66 sig_type=std_logic lab=dxp}
C {lab_pin.sym} 1360 280 0 0 {name=p67 sig_type=std_logic lab=gxp}
C {lab_pin.sym} 1400 250 0 1 {name=p68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 280 0 1 {name=p69 sig_type=std_logic lab=vdd}
C {bsource.sym} 1640 120 0 0 {name=Bgxn VAR=V FUNC="v(xdut.x1.gnx)"}
C {lab_pin.sym} 1640 90 0 0 {name=p70 sig_type=std_logic lab=gxn}
C {gnd.sym} 1640 150 0 0 {name=l71}
C {bsource.sym} 1740 120 0 0 {name=Bdxn VAR=V FUNC="v(xdut.x1.xbx.on)"}
C {lab_pin.sym} 1740 90 0 0 {name=p72 sig_type=std_logic lab=sxn}
C {gnd.sym} 1740 150 0 0 {name=l73}
C {vsource.sym} 1840 120 0 0 {name=Vaxn value=0}
C {lab_pin.sym} 1840 90 0 0 {name=p74 sig_type=std_logic lab=sxn}
C {lab_pin.sym} 1840 150 0 0 {name=p75 sig_type=std_logic lab=dxn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 280 0 0 {name=Mxn w=\{w_on\} l=\{l_o\} ng=\{ng_u\} m=\{m_out\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 250 0 1 {name=p76 sig_type=std_logic lab=dxn}
C {lab_pin.sym} 1720 280 0 0 {name=p77 sig_type=std_logic lab=gxn}
C {gnd.sym} 1760 310 0 0 {name=l78}
C {gnd.sym} 1760 280 0 0 {name=l79}
C {code_shown.sym} -40 -160 0 0 {name=MODELS only_toplevel=true value="
* models for a plain run at tt, which signoff drops for its own
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
"}
C {code_shown.sym} -40 -20 0 0 {name=PARAMS only_toplevel=true value="
* supply, set by signoff at each point
.param vdd=1.08
"}
C {code_shown.sym} -40 400 0 0 {name=NGSPICE only_toplevel=true value="
.control
* load steps of 1 uA out to 30 uA drawn from W or from X (Iw, Ix), outward from 0 on
* each side: sign 1 drawn from the pin, -1 pushed into it. A side stops at the first
* step where all its ranges have ended. The steps stay at 1 uA, because some criteria
* break for a few uA and hold again further out, which coarser steps pass over.
*
* set-up a: ac 1 at Y. beta = Vx/Vy, alpha = Izp/Iw, gamma = -Izn/Iw
* set-up b: ac 1 A drawn from X, Y still. zt = Vw/Ix at the X pin
* a and b together give the W stage's own figures, since Vw/Iw is 2 kOhm in a and
* 1 kOhm in b:
*   R2 g_W from Izp = r (Iw + g_W Vw), R2 = R1 = 1 kOhm
*   follower = the W buffer's gain from zt to W, from Vw = follower Vzt - z_W Iw
*
* linear: beta, alpha and gamma in 0.97 .. 1.03 and abs(zt) at 200 kOhm or more
* precision (W load only): linear, the moves of R2 g_W, beta and R1/zt from the
*   unloaded point (each abs of the complex difference) summed to at most 1e-4, the
*   follower within 1e-3 of unloaded, and each class-AB output device of xbw and xbx
*   at 0.1 of its unloaded current or more
* a range is the last step before its first broken one; a figure is the smaller side
*
* voltage ranges, information:
*   Y: DC sweep of Vy in 10 mV steps to 0.5 V with Rx's far end following (Exr), so
*      that X and W follow without a DC current; ends where dVx/dVy or dVw/dVy leaves
*      0.97 .. 1.03
*   W: DC sweep of Vwx, in series with RF, so W = X + Vwx; ends where dVw/dVwx leaves
*      0.97 .. 1.03
*   ZP: Vzp in 100 mV steps to 0.5 V, set-up a at each; ends where beta, alpha or
*      gamma leaves the band
*
* The output devices are read through copies of their own size whose gate and drain
* are held at the cell's nets (Bg*, Bd*), because the extracted cell's devices have no
* schematic names. The voltage ranges of Y and W are DC sweeps, because an op at a
* moved Y or W starts far from the nodesets and took gmin and source stepping on the
* extracted cell, some 10 s each.
* any measurement that fails stops the run with exit code 1 and no figure printed
set num_threads=1
* KLU, since the default solver took 2.4 times as long on the extracted cell
option klu
* no transient op, which rescued no step and ran for minutes before it failed
optran 1 1 1 0 1u 0
save v(vmid) v(y) v(x) v(w) v(wr) v(xdut.x1.zt) i(vw) i(vzp) i(vzn) i(vxa) i(vawp) i(vawn) i(vaxp) i(vaxn)

* limits and steps
let nofig = 1e99
let band_lo = 0.97
let band_hi = 1.03
let zt_least = 200e3
let move_most = 1e-4
let follower_most = 1e-3
let share_least = 0.1
let r_two = 1e3
let r_one = 1e3
let istep = 1e-6
let isteps = 30
let zpstep = 0.1
let zpsteps = 5
let dcstep = 0.01
let dcspan = 0.5

* ends, in steps: [2 kind + side] for the loads (kinds W, X) and [side] for the rest
let linear_end = vector(4) * 0
let precision_end = vector(2) * 0
let zp_end = vector(2) * 0
let y_end = vector(2) * 0
let w_end = vector(2) * 0
let idle = vector(4) * 0
let device = vector(4) * 0
let vmid_v = nofig
let failed = 0
let measured = 0
let linear_ok = 0
let precision_ok = 0
let on_linear = 0
let on_precision = 0
let kind = 0
let side = 0
let sign = 1
let step_n = 0
let step_last = 0
let load = 0
let dv = 0
let value = 0
let r_beta = nofig
let r_alpha = nofig
let r_gamma = nofig
let vzt_a = nofig
let vzt_b = nofig
let beta_s = nofig
let alpha_s = nofig
let gamma_s = nofig
let follower = nofig
let zt = nofig
let vw_a = nofig
let iw_a = nofig
let izp_a = nofig
let vw_b = nofig
let iw_b = nofig
let izp_b = nofig
let gw = nofig
let beta_0 = nofig
let follower_0 = nofig
let zt_0 = nofig
let gw_0 = nofig
let moves = nofig
let share = nofig
let points = 0
let k = 0
let follows = 0
let gain_x = 0
let gain_w = 0
let drive = 0
let sweep_x = 0
let sweep_w = 0
let sweep_y = 0

* kinds: 0 W load, 1 X load, 2 ZP voltage
while kind lt 3 and failed eq 0
  let side = 0
  while side lt 2 and failed eq 0
    let sign = 1 - 2 * side
    let step_n = 1
    if kind eq 0 and side eq 0
      let step_n = 0
    end
    let on_linear = 1
    let on_precision = kind eq 0
    let step_last = isteps
    if kind eq 2
      let step_last = zpsteps
    end
    while step_n le step_last and (on_linear or on_precision) and failed eq 0
      let load = sign * step_n * istep
      let dv = sign * step_n * zpstep
      if kind eq 0
        alter iw dc = $&load
      end
      if kind eq 1
        alter ix dc = $&load
      end
      if kind eq 2
        alter vzp dc = $&dv
      end

* output devices, while the precision range runs
      let measured = 1
      if on_precision
        let device = vector(4) * 0 + nofig
        setplot new
        op
        let device[0] = i(vawp)
        let device[1] = i(vawn)
        let device[2] = i(vaxp)
        let device[3] = i(vaxn)
        if step_n eq 0
          let vmid_v = v(vmid)
        end
        let measured = vecmax(device) lt nofig
        destroy all
      end

* set-up a
      let r_beta = nofig
      let r_alpha = nofig
      let r_gamma = nofig
      let vzt_a = nofig
      let vw_a = nofig
      let iw_a = nofig
      let izp_a = nofig
      setplot new
      ac lin 1 1k 1k
      let r_beta = v(x) / v(y)
      let r_alpha = i(vzp) / i(vw)
      let r_gamma = -i(vzn) / i(vw)
      let vzt_a = v(xdut.x1.zt)
      let vw_a = v(w)
      let iw_a = i(vw)
      let izp_a = i(vzp)
      destroy all
      let measured = measured and mag(r_beta) lt nofig and mag(r_alpha) lt nofig
      let measured = measured and mag(r_gamma) lt nofig and mag(vzt_a) lt nofig
      let measured = measured and mag(vw_a) lt nofig and mag(iw_a) lt nofig and mag(izp_a) lt nofig

* set-up b, for the loads
      if kind lt 2
        let zt = nofig
        let vzt_b = nofig
        let vw_b = nofig
        let iw_b = nofig
        let izp_b = nofig
        alter vy acmag = 0
        alter ix acmag = 1
        setplot new
        ac lin 1 1k 1k
        let zt = v(w) / i(vxa)
        let vzt_b = v(xdut.x1.zt)
        let vw_b = v(w)
        let iw_b = i(vw)
        let izp_b = i(vzp)
        destroy all
        alter vy acmag = 1
        alter ix acmag = 0
        let measured = measured and mag(zt) lt nofig and mag(vw_b) lt nofig and mag(vzt_b) lt nofig
        let measured = measured and mag(iw_b) lt nofig and mag(izp_b) lt nofig
      end

      if measured
        let beta_s = mag(r_beta) * real(r_beta) / abs(real(r_beta))
        let alpha_s = mag(r_alpha) * real(r_alpha) / abs(real(r_alpha))
        let gamma_s = mag(r_gamma) * real(r_gamma) / abs(real(r_gamma))
        let linear_ok = beta_s ge band_lo and beta_s le band_hi and alpha_s ge band_lo
        let linear_ok = linear_ok and alpha_s le band_hi and gamma_s ge band_lo and gamma_s le band_hi
        if kind lt 2
          let linear_ok = linear_ok and mag(zt) ge zt_least
          let gw = (izp_a * iw_b - iw_a * izp_b) / (vw_a * izp_b - izp_a * vw_b)
          let follower = (vw_a * iw_b - vw_b * iw_a) / (vzt_a * iw_b - vzt_b * iw_a)
        end
      else
        echo \\"range: a measurement failed at kind $&kind, side $&side, step $&step_n: no figure is printed\\"
        let failed = 1
      end

* the unloaded point
      if failed eq 0 and step_n eq 0
        let idle = device
        let beta_0 = r_beta
        let follower_0 = follower
        let zt_0 = zt
        let gw_0 = gw
        if vecmin(idle) le 1e-9 or vmid_v ge nofig
          echo \\"range: an output device carries no current unloaded: no figure is printed\\"
          let failed = 1
        end
      end

* judge the step
      if failed eq 0 and step_n gt 0
        if on_linear
          if linear_ok
            if kind lt 2
              let linear_end[2 * kind + side] = step_n
            else
              let zp_end[side] = step_n
            end
          else
            let on_linear = 0
          end
        end
        if on_precision
          let moves = r_two * mag(gw - gw_0) + mag(r_beta - beta_0) + r_one * mag(1 / zt - 1 / zt_0)
          let share = vecmin(device / idle)
          let precision_ok = linear_ok and moves le move_most
          let precision_ok = precision_ok and mag(follower - follower_0) le follower_most
          let precision_ok = precision_ok and share ge share_least
          if precision_ok
            let precision_end[side] = step_n
          else
            let on_precision = 0
          end
        end
      end
      let step_n = step_n + 1
    end

    alter iw dc = 0
    alter ix dc = 0
    alter vzp dc = 0
    let side = side + 1
  end
  let kind = kind + 1
end

* Y and W voltage sweeps, outward from VMID
let kind = 0
while kind lt 2 and failed eq 0
  let side = 0
  while side lt 2 and failed eq 0
    let dv = (1 - 2 * side) * dcstep
    let value = (1 - 2 * side) * dcspan
    let sweep_x = nofig
    let sweep_w = nofig
    let sweep_y = nofig
    let drive = nofig
    setplot new
    if kind eq 0
      alter exr gain = 1
      dc vy 0 $&value $&dv
      alter exr gain = 0
    else
      dc vwx 0 $&value $&dv
    end
    let sweep_x = v(x)
    let sweep_w = v(w)
    let sweep_y = v(y)
    let drive = v(w) - v(wr)
    destroy all
    let points = length(sweep_x)
    let measured = vecmax(abs(sweep_x)) lt nofig and vecmax(abs(sweep_w)) lt nofig
    let measured = measured and vecmax(abs(sweep_y)) lt nofig and vecmax(abs(drive)) lt nofig
    let measured = measured and points eq floor(dcspan / dcstep + 0.5) + 1
    if measured
      if kind eq 0
        let y_end[side] = sweep_y[0]
      else
        let w_end[side] = sweep_w[0]
      end
      let k = 1
      let follows = 1
      while k lt points and follows
        if kind eq 0
          let gain_x = (sweep_x[k] - sweep_x[k - 1]) / (sweep_y[k] - sweep_y[k - 1])
          let gain_w = (sweep_w[k] - sweep_w[k - 1]) / (sweep_y[k] - sweep_y[k - 1])
        else
          let gain_x = 1
          let gain_w = (sweep_w[k] - sweep_w[k - 1]) / (drive[k] - drive[k - 1])
        end
        let follows = gain_x ge band_lo and gain_x le band_hi and gain_w ge band_lo and gain_w le band_hi
        if follows
          if kind eq 0
            let y_end[side] = sweep_y[k]
          else
            let w_end[side] = sweep_w[k]
          end
        end
        let k = k + 1
      end
    else
      echo \\"range: the DC sweep of kind $&kind, side $&side failed: no figure is printed\\"
      let failed = 1
    end
    let side = side + 1
  end
  let kind = kind + 1
end

if failed eq 0
  let value = linear_end[0]
  echo \\"linear_w_source_ua = $&value\\"
  let value = linear_end[1]
  echo \\"linear_w_sink_ua = $&value\\"
  let value = linear_end[2]
  echo \\"linear_x_source_ua = $&value\\"
  let value = linear_end[3]
  echo \\"linear_x_sink_ua = $&value\\"
  let value = precision_end[0]
  echo \\"precision_w_source_ua = $&value\\"
  let value = precision_end[1]
  echo \\"precision_w_sink_ua = $&value\\"
  let value = (linear_end[0] + linear_end[1] - abs(linear_end[0] - linear_end[1])) / 2
  echo \\"linear_w_ua = $&value\\"
  let value = (linear_end[2] + linear_end[3] - abs(linear_end[2] - linear_end[3])) / 2
  echo \\"linear_x_ua = $&value\\"
  let value = (precision_end[0] + precision_end[1] - abs(precision_end[0] - precision_end[1])) / 2
  echo \\"precision_w_ua = $&value\\"
  let value = y_end[1]
  echo \\"y_low_v = $&value\\"
  let value = y_end[0]
  echo \\"y_high_v = $&value\\"
  let value = w_end[1]
  echo \\"w_low_v = $&value\\"
  let value = w_end[0]
  echo \\"w_high_v = $&value\\"
  let value = vmid_v - zp_end[1] * zpstep
  echo \\"zp_low_v = $&value\\"
  let value = vmid_v + zp_end[0] * zpstep
  echo \\"zp_high_v = $&value\\"
  let value = idle[0] * 1e6
  echo \\"idle_wp_ua = $&value\\"
  let value = idle[1] * 1e6
  echo \\"idle_wn_ua = $&value\\"
  let value = idle[2] * 1e6
  echo \\"idle_xp_ua = $&value\\"
  let value = idle[3] * 1e6
  echo \\"idle_xn_ua = $&value\\"
else
  quit 1
end
.endc
"}
C {ofcc_nodeset.sym} -40 300 0 0 {name=NODESET}
