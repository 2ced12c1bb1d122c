v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: ibias_ua and ibias_dev_pct of cell ofcc, the bias current at 1.2 V and its move over the supply} -40 -640 0 0 0.5 0.5 {}
C {vsource.sym} 0 -400 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} 0 -430 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 -370 0 0 {name=l2 lab=GND}
C {ofcc.sym} 560 -320 0 0 {name=xdut}
C {lab_pin.sym} 480 -360 0 0 {name=p5 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 480 -320 0 0 {name=p6 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 -280 0 0 {name=p7 sig_type=std_logic lab=ibm}
C {lab_pin.sym} 640 -360 0 1 {name=p8 sig_type=std_logic lab=wo}
C {lab_pin.sym} 640 -320 0 1 {name=p9 sig_type=std_logic lab=zp}
C {lab_pin.sym} 640 -280 0 1 {name=p10 sig_type=std_logic lab=zn}
C {lab_pin.sym} 560 -420 0 0 {name=p11 sig_type=std_logic lab=vdd}
C {gnd.sym} 560 -220 0 0 {name=l12 lab=GND}
C {vsource.sym} 760 -400 0 0 {name=Vw value=0}
C {lab_pin.sym} 760 -430 0 0 {name=p13 sig_type=std_logic lab=wo}
C {lab_pin.sym} 760 -370 0 0 {name=p14 sig_type=std_logic lab=w}
C {res.sym} 860 -400 0 0 {name=Rf value=\{rf\}}
C {lab_pin.sym} 860 -430 0 0 {name=p15 sig_type=std_logic lab=w}
C {lab_pin.sym} 860 -370 0 0 {name=p16 sig_type=std_logic lab=x}
C {res.sym} 960 -400 0 0 {name=Rx value=1k}
C {lab_pin.sym} 960 -430 0 0 {name=p17 sig_type=std_logic lab=x}
C {lab_pin.sym} 960 -370 0 0 {name=p18 sig_type=std_logic lab=vmid}
C {vsource.sym} 1060 -400 0 0 {name=Vzp value=0}
C {lab_pin.sym} 1060 -430 0 0 {name=p19 sig_type=std_logic lab=zp}
C {lab_pin.sym} 1060 -370 0 0 {name=p20 sig_type=std_logic lab=vmid}
C {vsource.sym} 1160 -400 0 0 {name=Vzn value=0}
C {lab_pin.sym} 1160 -430 0 0 {name=p21 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1160 -370 0 0 {name=p22 sig_type=std_logic lab=vmid}
C {vsource.sym} 1260 -400 0 0 {name=Vibm value=0.6}
C {lab_pin.sym} 1260 -430 0 0 {name=p23 sig_type=std_logic lab=ibm}
C {gnd.sym} 1260 -370 0 0 {name=l24 lab=GND}
C {code_shown.sym} -40 -200 0 0 {name=MODELS only_toplevel=true value="
* models for a plain run at tt, which signoff drops for its own
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
"}
C {code_shown.sym} -40 -60 0 0 {name=PARAMS only_toplevel=true value="
* VMID follows the supply
Emid vmid 0 vdd 0 0.5
* supply at the operating point, swept from 1.08 to 1.32 V
.param vdd=1.2
"}
C {code_shown.sym} 700 -200 0 0 {name=NGSPICE only_toplevel=true value="
.control
* Vibm holds IBM at 0.6 V, so that the copy's own drain does not move with VDD
*   ibias_ua       the current into IBM at 1.2 V, in uA
*   ibias_dev_pct  the largest abs(I/I(1.2 V) - 1) from 1.08 to 1.32 V, in %
* a figure that cannot be measured stops the run with exit code 1
set num_threads=1
let nofig = 1e99
let ibias_ua = nofig
let ibias_dev_pct = nofig
* rshunt puts 10 TOhm from every node to ground, so that a faulted cell whose nets the
* nodesets cannot name (rppd_short) still finds its operating point (Bias: sizing,
* benches and figures, section Benches)
option rshunt=1e13
* reltol is 1e-5 because at the default 1e-3 the op at 1.08 V, where the move is largest,
* can be off by 8e-5 of its current depending on where Newton starts
option reltol=1e-5
echo \\"bias: start = op at 1.08 V from the nodesets, rshunt 1e13, reltol 1e-5, then 10 mV steps\\"
dc Vdd 1.08 1.32 0.01
let ib = -i(vibm)
let sup = v(vdd)
let n = length(ib)
let k = 0
let at12 = -1
while k lt n
  if abs(sup[k] - 1.2) lt 1e-6
    let at12 = k
  end
  let k = k + 1
end
let ends = 0
if n gt 0
  if abs(sup[0] - 1.08) lt 1e-6 and abs(sup[n - 1] - 1.32) lt 1e-6
    let ends = 1
  end
end
if n eq 25 and at12 ge 0 and ends eq 1
  let i12 = ib[at12]
  if i12 gt 1e-9
    let ibias_ua = i12 * 1e6
    let ibias_dev_pct = vecmax(abs(ib / i12 - 1)) * 100
  end
end
if ibias_ua lt nofig and ibias_dev_pct lt nofig
  echo \\"ibias_ua = $&ibias_ua\\"
  echo \\"ibias_dev_pct = $&ibias_dev_pct\\"
else
  echo \\"bias: the sweep did not run from 1.08 to 1.32 V in 25 points with 1.2 V among them, or no current at 1.2 V: no figure is printed\\"
  quit 1
end
.endc
"}
