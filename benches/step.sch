v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {step: overshoot_pct of cell ofcc, the worst small-step overshoot at X, W and ZP over four cases} -40 -760 0 0 0.5 0.5 {}
C {vsource.sym} 0 -560 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} 0 -590 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 -530 0 0 {name=l2 lab=GND}
C {vsource.sym} 100 -560 0 0 {name=Vmid value=\{vdd/2\}}
C {lab_pin.sym} 100 -590 0 0 {name=p3 sig_type=std_logic lab=vmid}
C {gnd.sym} 100 -530 0 0 {name=l4 lab=GND}
T {supply, VMID = vdd/2} -40 -640 0 0 0.25 0.25 {}
T {xdut, y_step at Y, x_step into X, RF = r_wx, r_xm X to VMID, r_wm W to VMID} 460 -620 0 0 0.3 0.3 {}
C {ofcc.sym} 560 -440 0 0 {name=xdut}
C {lab_pin.sym} 480 -480 0 0 {name=p5 sig_type=std_logic lab=y}
C {lab_pin.sym} 480 -440 0 0 {name=p6 sig_type=std_logic lab=x}
C {gnd.sym} 480 -400 0 0 {name=l7 lab=GND}
C {lab_pin.sym} 640 -480 0 1 {name=p8 sig_type=std_logic lab=w}
C {lab_pin.sym} 640 -440 0 1 {name=p9 sig_type=std_logic lab=zp}
C {lab_pin.sym} 640 -400 0 1 {name=p10 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 560 -540 0 0 {name=p11 sig_type=std_logic lab=vdd}
C {gnd.sym} 560 -340 0 0 {name=l12 lab=GND}
C {vsource.sym} 760 -520 0 0 {name=Vy value="pulse(0 \{y_step\} 1u 1n 1n 1 2)"}
C {lab_pin.sym} 760 -550 0 0 {name=p13 sig_type=std_logic lab=y}
C {lab_pin.sym} 760 -490 0 0 {name=p14 sig_type=std_logic lab=vmid}
C {isource.sym} 860 -520 0 0 {name=Ix value="pulse(0 \{x_step\} 1u 1n 1n 1 2)"}
C {lab_pin.sym} 860 -550 0 0 {name=p15 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 860 -490 0 0 {name=p16 sig_type=std_logic lab=x}
C {res.sym} 960 -520 0 0 {name=Rf value=\{r_wx\}}
C {lab_pin.sym} 960 -550 0 0 {name=p17 sig_type=std_logic lab=w}
C {lab_pin.sym} 960 -490 0 0 {name=p18 sig_type=std_logic lab=x}
C {res.sym} 1060 -520 0 0 {name=Rx value=\{r_xm\}}
C {lab_pin.sym} 1060 -550 0 0 {name=p19 sig_type=std_logic lab=x}
C {lab_pin.sym} 1060 -490 0 0 {name=p20 sig_type=std_logic lab=vmid}
C {res.sym} 1160 -520 0 0 {name=Rl value=\{r_wm\}}
C {lab_pin.sym} 1160 -550 0 0 {name=p21 sig_type=std_logic lab=w}
C {lab_pin.sym} 1160 -490 0 0 {name=p22 sig_type=std_logic lab=vmid}
C {vsource.sym} 1260 -520 0 0 {name=Vzp value=0}
C {lab_pin.sym} 1260 -550 0 0 {name=p23 sig_type=std_logic lab=zp}
C {lab_pin.sym} 1260 -490 0 0 {name=p24 sig_type=std_logic lab=vmid}
C {code_shown.sym} -40 -360 0 0 {name=MODELS only_toplevel=true value="
* models for a plain run at tt, which signoff drops for its own
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
"}
C {code_shown.sym} -40 -220 0 0 {name=PARAMS only_toplevel=true value="
* supply, set by signoff at each point
.param vdd=1.2
"}
C {code_shown.sym} -40 -120 0 0 {name=CASES only_toplevel=true value="
* case y1k, y_step at Y (V), x_step into X (A), r_wx = RF from W to X, r_xm from X
* to VMID and r_wm from W to VMID (Ohm)
* the .control sets each case in turn
.param y_step=10m x_step=0 r_wx=1k r_xm=1k r_wm=1g
"}
C {code_shown.sym} 700 -300 0 0 {name=NGSPICE only_toplevel=true value="
.control
* four cases on the one instance xdut, set in turn by alterparam and reset
*   case  y_step  x_step  r_wx     r_xm     r_wm
*   y1k   10 mV   0       1 kOhm   1 kOhm   1 GOhm
*   y10k  10 mV   0       10 kOhm  1 kOhm   1 GOhm
*   i1k   0       1 uA    1 kOhm   1 GOhm   2 kOhm
*   i10k  0       1 uA    10 kOhm  1 GOhm   2 kOhm
* r_wm is the amplifier's R2, and 1 GOhm stands for a resistor that the case lacks.
* X is measured in the voltage-step cases only, because in the current-step cases
* it is a virtual ground and ends where it started.
*
* overshoot of a signal s with its step at t0 = 1 us, for either sign of step
*   initial = mean of s before t0, final = s at 41 us
*   overshoot = 100 * max over t >= t0 of (s - final)/(final - initial), 0 where
*        negative, rounded to 1e-4 %
*   overshoot_pct = the largest overshoot of the ten signals
* no figure is printed and the run exits with code 1 where a transient ends
* before 41 us, or a signal is missing, moves by less than 0.1 mV (0.1 uA at
* ZP), strays more than 1 % of its step from final in the last 4 us, or leaves
* +-100 V (A)
*
* 41 us a case and steps of at most 1 us, with trtol=0.2 and chgtol=1e-18,
* since the default tolerances ring (Sizing and predictions, section Time and
* tolerances of the step bench). reset drops option settings, so each case sets
* them again. The sources' pulses start at 1 us, as t0 and the windows assume,
* so change them together.
set num_threads=1
let vmin = 1e-4
let imin = 1e-7
*        case      y1k  y10k  i1k  i10k
compose c_y_step values 10m  10m   0    0
compose c_x_step values 0    0     1u   1u
compose c_r_wx   values 1k   10k   1k   10k
compose c_r_xm   values 1k   1k    1g   1g
compose c_r_wm   values 1g   1g    2k   2k
let overshoots = vector(10) * 0 - 1
let done = vector(4) * 0
let c = 0
let k = 0
foreach case y1k y10k i1k i10k
  let p = c_y_step[c]
  alterparam y_step = $&p
  let p = c_x_step[c]
  alterparam x_step = $&p
  let p = c_r_wx[c]
  alterparam r_wx = $&p
  let p = c_r_xm[c]
  alterparam r_xm = $&p
  let p = c_r_wm[c]
  alterparam r_wm = $&p
  reset
  option trtol=0.2 chgtol=1e-18
  save v(x) v(w) i(vzp)
* a new empty plot first, so that a transient that makes no plot of its own
* leaves no vector of the case before to be measured
  setplot new
  let reached = 0
  tran 10n 41u 0 1u
  let reached = time[length(time) - 1] ge 41u - 1n
  let done[c] = reached
  let before = time lt 1u
  let after = time ge 1u
  let settling = time ge 37u
* signals: v(x) in cases y1k and y10k only, then v(w) and i(vzp)
  let j = 0
  foreach sig v(x) v(w) i(vzp)
    if c lt 2 or j gt 0
      unlet signal initial final swing least peak overshoot stray
      let signal = $sig
      let initial = mean(signal * before) / mean(before)
      let final = signal[length(signal) - 1]
      let swing = final - initial
      let least = vmin
      if j eq 2
        let least = imin
      end
      let peak = vecmax((signal - final) / swing * after) * 100
      let overshoot = floor((peak + abs(peak)) / 2 * 1e4 + 0.5) / 1e4
      let stray = vecmax(abs(signal - final) * settling) / abs(swing)
      if abs(swing) ge least and stray le 0.01 and vecmax(abs(signal)) lt 100 and overshoot lt 1e6
        let overshoots[k] = overshoot
      else
        echo \\"step: $sig of case $case not measured (missing, no step, not settled, or out of range)\\"
      end
      let k = k + 1
    end
    let j = j + 1
  end
  let c = c + 1
end
let ok = (vecmin(done) eq 1) and (vecmin(overshoots) ge 0)
if ok eq 1
  let overshoot = overshoots[0]
  echo \\"os_y1k_x = $&overshoot\\"
  let overshoot = overshoots[1]
  echo \\"os_y1k_w = $&overshoot\\"
  let overshoot = overshoots[2]
  echo \\"os_y1k_zp = $&overshoot\\"
  let overshoot = overshoots[3]
  echo \\"os_y10k_x = $&overshoot\\"
  let overshoot = overshoots[4]
  echo \\"os_y10k_w = $&overshoot\\"
  let overshoot = overshoots[5]
  echo \\"os_y10k_zp = $&overshoot\\"
  let overshoot = overshoots[6]
  echo \\"os_i1k_w = $&overshoot\\"
  let overshoot = overshoots[7]
  echo \\"os_i1k_zp = $&overshoot\\"
  let overshoot = overshoots[8]
  echo \\"os_i10k_w = $&overshoot\\"
  let overshoot = overshoots[9]
  echo \\"os_i10k_zp = $&overshoot\\"
  let overshoot = vecmax(overshoots)
  echo \\"overshoot_pct = $&overshoot\\"
else
  echo \\"step: a signal was not measured, or a case did not reach 41 us: no figure is printed\\"
  quit 1
end
.endc
"}
C {ofcc_nodeset.sym} -40 -100 0 0 {name=NODESET}
