v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zt: zt0_kohm of cell ofcc, the open-loop transimpedance from X to W at 10 Hz} -40 -640 0 0 0.5 0.5 {}
C {vsource.sym} 0 -400 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} 0 -430 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 -370 0 0 {name=l2 lab=GND}
C {vsource.sym} 100 -400 0 0 {name=Vmid value=\{vdd/2\}}
C {lab_pin.sym} 100 -430 0 0 {name=p3 sig_type=std_logic lab=vmid}
C {gnd.sym} 100 -370 0 0 {name=l4 lab=GND}
T {supply, VMID = vdd/2} -40 -480 0 0 0.25 0.25 {}
C {ofcc.sym} 560 -320 0 0 {name=xdut}
C {lab_pin.sym} 480 -360 0 0 {name=p5 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 480 -320 0 0 {name=p6 sig_type=std_logic lab=x}
C {gnd.sym} 480 -280 0 0 {name=l7 lab=GND}
C {lab_pin.sym} 640 -360 0 1 {name=p8 sig_type=std_logic lab=w}
C {lab_pin.sym} 640 -320 0 1 {name=p9 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 640 -280 0 1 {name=p10 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 560 -420 0 0 {name=p11 sig_type=std_logic lab=vdd}
C {gnd.sym} 560 -220 0 0 {name=l12 lab=GND}
C {isource.sym} 760 -400 0 0 {name=Iin value="dc 0 ac 1"}
C {lab_pin.sym} 760 -430 0 0 {name=p13 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 760 -370 0 0 {name=p14 sig_type=std_logic lab=xs}
C {vsource.sym} 860 -400 0 0 {name=Vix value=0}
C {lab_pin.sym} 860 -430 0 0 {name=p15 sig_type=std_logic lab=xs}
C {lab_pin.sym} 860 -370 0 0 {name=p16 sig_type=std_logic lab=x}
C {ind.sym} 960 -400 0 0 {name=L1 value=1G}
C {lab_pin.sym} 960 -430 0 0 {name=p17 sig_type=std_logic lab=w}
C {lab_pin.sym} 960 -370 0 0 {name=p18 sig_type=std_logic lab=xs}
C {code_shown.sym} -40 -200 0 0 {name=MODELS only_toplevel=true value="
* models for a plain run at tt, which signoff drops for its own
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
"}
C {code_shown.sym} -40 -60 0 0 {name=PARAMS only_toplevel=true value="
* supply, set by signoff at each point
.param vdd=1.2
"}
C {code_shown.sym} 700 -200 0 0 {name=NGSPICE only_toplevel=true value="
.control
* L1 = 1 GH closes the W-X loop at DC for the operating point and opens it at
* 10 Hz (63 GOhm). Vix reads the current into the X pin itself, without the small
* part that L1 carries.
* zt0_kohm = abs(Vw/Ix) at 10 Hz
* a figure that cannot be measured stops the run with exit code 1 and no figure printed
set num_threads=1
let nofig = 1e99
let zt0_kohm = nofig
ac lin 1 10 10
let zt0_kohm = mag(v(w) / i(vix)) / 1e3
if zt0_kohm lt nofig
  echo \\"zt0_kohm = $&zt0_kohm\\"
else
  echo \\"zt: zt0_kohm could not be measured: no figure is printed\\"
  quit 1
end
.endc
"}
C {ofcc_nodeset.sym} -40 60 0 0 {name=NODESET}
