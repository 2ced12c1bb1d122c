v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {startup: ibias_ratio of cell ofcc (architecture, section 2; design review D1)} -40 -640 0 0 0.5 0.5 {}
T {VDD ramps from 0 to vdd in 1 us and in 1 ms; IBM held at 0.6 V; the rest as in the app bench; reference: op with the nodesets of the on-state} -40 -600 0 0 0.3 0.3 {}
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
* Models for a plain ngspice run of this deck (tt, typical rppd). signoff supplies
* its own models for each corner and drops these lines.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
"}
C {code_shown.sym} -40 -60 0 0 {name=PARAMS only_toplevel=true value="
* VMID = VDD/2 follows the supply (a bench part).
Emid vmid 0 vdd 0 0.5
* The supply after the ramp (signoff sets 1.08 V for this row) and the ramp time.
.param vdd=1.08
.param t_ramp=1u
* ngspice's KLU solver: on the extracted cell (5440 lines, ss_rhi, -40 C) the 1 us ramp
* took 15 s against 74 s with the default solver, at the same 2114 time points, and the
* whole bench 82 s with ibias_ratio 0.999681, which the default gave as well in about
* 5.5 min a run of sign-off. (The step bench with KLU ran over 8 min against 73 s, so
* only this bench has it.)
.options klu
"}
C {code_shown.sym} 700 -200 0 0 {name=NGSPICE only_toplevel=true value="
.control
* startup: does the bias start from a dead supply (architecture, section 2; D1)?
* The reference is an op at vdd with the starting guesses of the on-state
* (ofcc_nodeset.sym), the current into IBM held at 0.6 V: iref_ua. Then VDD ramps
* from 0 (the cell dead: the transient's initial point is at 0 V) to vdd in 1 us
* and, after reset, in 1 ms; the current into IBM 20 us after the ramp's end is
* i_1us_ua and i_1ms_ua. ibias_ratio is the one of the two ratios to iref that is
* further from 1.
* The run is void (exit code 1, no figure) where iref is under 0.34 uA: half the
* smallest bias current that `canvey predict` gave at the row's 15 points with the
* first cut's bias (0.68 uA at ss_rhi, -40 C, 1.08 V, design/ofcc.param of commit
* 3ad57e8), so a reference sitting on the zero-current state cannot pass (D1); also
* where a transient ends early or a current is missing. With the bias of `canvey
* size --bias` (commit 8d0f2b4) the smallest predicted is 0.62 uA in MB1 and 0.53 uA
* in the IBM copy that this bench reads (ss_rhi, -40 C, 1.08 V): 0.34 uA is now 64 %
* of the latter, stricter than half, and the extracted cell reads 0.55 uA there.
* Steps: at most 10 ns in the 1 us ramp and 0.1 us in the 1 ms one; with 2 us the
* 1 ms ramp stopped with 'timestep too small' at ss_rhi, -40 C (schematic), near
* 0.63 V of supply, as the bias came on, and with 50 ns the 1 us ramp stopped so at
* ss_rlo, -40 C. With the start-up of MS3 on vcp and vcn, 0.2 us in the 1 ms ramp
* stopped so at xdut.x1.xbx.tail, at 0.35 to 0.87 V of supply, at 1 to 3 of the 15
* corner and temperature points (schematic, 1.08 V), the points changing with the
* start-up's sizes; with 0.1 us none did in the four sizings tried.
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
