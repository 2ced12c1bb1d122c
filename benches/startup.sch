v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {startup: ibias_ratio of cell ofcc, the bias current after VDD ramps up from 0 against that of the on-state} -40 -640 0 0 0.5 0.5 {}
C {vsource.sym} 0 -400 0 0 {name=Vdd value="dc \{vdd\} pwl(0 0 \{t_ramp\} \{vdd\})"}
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
* supply after the ramp (1.08 V for this row) and ramp time
.param vdd=1.08
.param t_ramp=1u
* KLU runs this bench on the extracted cell some 5 times faster with the same figure,
* but the step bench slower, so only this bench has it (Bias: sizing, benches and
* figures, section Benches). Backward Euler (gear of order 1) and chgtol 1e-16, because
* a cell without its start-up can turn on by itself just after the 1 ms ramp's end, and
* there second-order gear stopped with 'timestep too small' on some runs.
.options klu method=gear maxord=1 chgtol=1e-16
"}
C {code_shown.sym} 700 -200 0 0 {name=NGSPICE only_toplevel=true value="
.control
* iref_ua is the current into IBM (held at 0.6 V) in an op at vdd from the on-state's
* starting guesses (ofcc_nodeset.sym).
* VDD then ramps from 0, where the transient's initial point leaves the cell dead, to
* vdd in 1 us and, after reset, in 1 ms. i_1us_ua and i_1ms_ua are the currents into
* IBM 20 us after each ramp's end, and ibias_ratio is the one of their ratios to iref
* that is further from 1.
* the run is void (exit code 1, no figure) where iref is under 0.34 uA, so that a
* reference on the zero-current state cannot pass, and where a transient ends early
* or a current is missing.
* steps of at most 10 ns in the 1 us ramp and 0.1 us in the 1 ms one, since longer
* ones stopped with 'timestep too small' as the bias came on (Bias: sizing, benches
* and figures, section Benches)
set num_threads=1
let nofig = 1e99
let iref_ua = nofig
let ibias_ratio = nofig
let i_1us_ua = nofig
let i_1ms_ua = nofig
* every vector is made here, before the first analysis, so that later plots see it
let ok = 0
let tend = 0
let r1 = 0
let r2 = 0
op
let iref_ua = -i(vibm) * 1e6
let ok = iref_ua ge 0.34
* 1 us ramp, 20 us after it
alterparam t_ramp = 1u
reset
setplot new
tran 1n 21u 0 10n
let tend = time[length(time) - 1]
if tend ge 21u - 1n
  let ibr = -i(vibm)
  let i_1us_ua = ibr[length(ibr) - 1] * 1e6
end
* 1 ms ramp, 20 us after it
alterparam t_ramp = 1m
reset
setplot new
tran 1u 1.02m 0 0.1u
let tend = time[length(time) - 1]
if tend ge 1.02m - 1n
  let ibr = -i(vibm)
  let i_1ms_ua = ibr[length(ibr) - 1] * 1e6
end
let ok = ok and (iref_ua lt nofig) and (i_1us_ua lt nofig) and (i_1ms_ua lt nofig)
if ok
  let r1 = i_1us_ua / iref_ua
  let r2 = i_1ms_ua / iref_ua
  let ibias_ratio = r1
  if abs(r2 - 1) gt abs(r1 - 1)
    let ibias_ratio = r2
  end
  echo \\"iref_ua = $&iref_ua\\"
  echo \\"i_1us_ua = $&i_1us_ua\\"
  echo \\"i_1ms_ua = $&i_1ms_ua\\"
  echo \\"ibias_ratio = $&ibias_ratio\\"
else
  echo \\"startup: iref_ua = $&iref_ua (void under 0.34 uA), or a ramp did not run to its end: no figure is printed\\"
  quit 1
end
.endc
"}
C {ofcc_nodeset.sym} -40 60 0 0 {name=NODESET}
