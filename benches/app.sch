v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {app: beta, alpha, gamma, idd_ua, bw_mhz and vos_mv of cell ofcc, its port relations at mid-rail} -40 -640 0 0 0.5 0.5 {}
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
T {xdut, RF = rf, then 10 kOhm} 460 -500 0 0 0.3 0.3 {}
C {ofcc.sym} 560 -320 0 0 {name=xdut}
C {lab_pin.sym} 480 -360 0 0 {name=p7 sig_type=std_logic lab=y}
C {lab_pin.sym} 480 -320 0 0 {name=p8 sig_type=std_logic lab=x}
C {gnd.sym} 480 -280 0 0 {name=l9 lab=GND}
C {lab_pin.sym} 640 -360 0 1 {name=p10 sig_type=std_logic lab=wo}
C {lab_pin.sym} 640 -320 0 1 {name=p11 sig_type=std_logic lab=zp}
C {lab_pin.sym} 640 -280 0 1 {name=p12 sig_type=std_logic lab=zn}
C {lab_pin.sym} 560 -420 0 0 {name=p13 sig_type=std_logic lab=vdd}
C {gnd.sym} 560 -220 0 0 {name=l14 lab=GND}
C {vsource.sym} 760 -400 0 0 {name=Vw value=0}
C {lab_pin.sym} 760 -430 0 0 {name=p15 sig_type=std_logic lab=wo}
C {lab_pin.sym} 760 -370 0 0 {name=p16 sig_type=std_logic lab=w}
C {res.sym} 860 -400 0 0 {name=Rf value=\{rf\}}
C {lab_pin.sym} 860 -430 0 0 {name=p17 sig_type=std_logic lab=w}
C {lab_pin.sym} 860 -370 0 0 {name=p18 sig_type=std_logic lab=x}
C {res.sym} 960 -400 0 0 {name=Rx value=1k}
C {lab_pin.sym} 960 -430 0 0 {name=p19 sig_type=std_logic lab=x}
C {lab_pin.sym} 960 -370 0 0 {name=p20 sig_type=std_logic lab=vmid}
C {vsource.sym} 1060 -400 0 0 {name=Vzp value=0}
C {lab_pin.sym} 1060 -430 0 0 {name=p21 sig_type=std_logic lab=zp}
C {lab_pin.sym} 1060 -370 0 0 {name=p22 sig_type=std_logic lab=vmid}
C {vsource.sym} 1160 -400 0 0 {name=Vzn value=0}
C {lab_pin.sym} 1160 -430 0 0 {name=p23 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1160 -370 0 0 {name=p24 sig_type=std_logic lab=vmid}
C {code_shown.sym} -40 -160 0 0 {name=MODELS only_toplevel=true value="
* models for a plain run at tt, which signoff drops for its own
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
"}
C {code_shown.sym} -40 -20 0 0 {name=PARAMS only_toplevel=true value="
* supply, set by signoff at each point
.param vdd=1.2
"}
C {code_shown.sym} 700 -160 0 0 {name=NGSPICE only_toplevel=true value="
.control
* RF = rf for idd_ua, beta, alpha, gamma and bw_mhz, then RF = 10 kOhm for
* alpha_rf10k and gamma_rf10k, since the copy error grows with RF (design review, C4)
* i(vw), i(vzp) and i(vzn) flow out of their pins, alpha = Izp/Iw, gamma = -Izn/Iw
* beta, alpha and gamma are magnitudes with the sign of their real part at 1 kHz,
* so a reversed port shows as a negative figure
* a figure that cannot be measured stops the run with exit code 1 and no figure
* printed, except bw_mhz (a stretch row), which is left out when Vx/Vy stays within
* 3 dB up to 1 GHz
set num_threads=1
let nofig = 1e99
let idd_ua = nofig
let beta = nofig
let alpha = nofig
let gamma = nofig
let alpha_rf10k = nofig
let gamma_rf10k = nofig
let bw_mhz = nofig
let vos_mv = nofig
let ok = 0

* RF = rf, supply current and the Y-to-X offset at the operating point
op
let idd_ua = -i(vdd) * 1e6
let vos_mv = (v(x) - v(y)) * 1e3

* 1 kHz to 1 GHz, the first point at 1 kHz
* each ratio has its own name, so that a failed line leaves no old value behind
ac dec 10 1k 1g
unlet r_beta r_alpha r_gamma
let r_beta = v(x)[0] / v(y)[0]
let r_alpha = i(vzp)[0] / i(vw)[0]
let r_gamma = -i(vzn)[0] / i(vw)[0]
let beta = mag(r_beta) * real(r_beta) / abs(real(r_beta))
let alpha = mag(r_alpha) * real(r_alpha) / abs(real(r_alpha))
let gamma = mag(r_gamma) * real(r_gamma) / abs(real(r_gamma))

* -3 dB of Vx/Vy against its 1 kHz value, interpolated in dB over log frequency
unlet g g3 n k f1 f2 t
let g = mag(v(x) / v(y))
let g3 = g[0] / sqrt(2)
let n = length(g)
let k = 1
while k lt n
  if g[k] lt g3
    let f1 = real(frequency[k - 1])
    let f2 = real(frequency[k])
    let t = ln(g[k - 1] / g3) / ln(g[k - 1] / g[k])
    let bw_mhz = exp(ln(f1) + t * ln(f2 / f1)) / 1e6
    break
  end
  let k = k + 1
end

* RF = 10 kOhm
alter rf = 10k
* one point, so the vectors are scalars and read without an index
ac lin 1 1k 1k
unlet r_alpha_rf10k r_gamma_rf10k
let r_alpha_rf10k = i(vzp) / i(vw)
let r_gamma_rf10k = -i(vzn) / i(vw)
let alpha_rf10k = mag(r_alpha_rf10k) * real(r_alpha_rf10k) / abs(real(r_alpha_rf10k))
let gamma_rf10k = mag(r_gamma_rf10k) * real(r_gamma_rf10k) / abs(real(r_gamma_rf10k))

let ok = (idd_ua lt nofig) and (beta lt nofig) and (alpha lt nofig) and (gamma lt nofig)
let ok = ok and (alpha_rf10k lt nofig) and (gamma_rf10k lt nofig) and (vos_mv lt nofig)
if ok eq 1
  echo \\"beta = $&beta\\"
  echo \\"alpha = $&alpha\\"
  echo \\"gamma = $&gamma\\"
  echo \\"alpha_rf10k = $&alpha_rf10k\\"
  echo \\"gamma_rf10k = $&gamma_rf10k\\"
  echo \\"idd_ua = $&idd_ua\\"
  echo \\"vos_mv = $&vos_mv\\"
  if bw_mhz lt nofig
    echo \\"bw_mhz = $&bw_mhz\\"
  else
    echo \\"app: Vx/Vy stays within 3 dB up to 1 GHz: bw_mhz not printed\\"
  end
else
  echo \\"app: a figure could not be measured: no figure is printed\\"
  quit 1
end
.endc
"}
C {ofcc_nodeset.sym} -40 100 0 0 {name=NODESET}
