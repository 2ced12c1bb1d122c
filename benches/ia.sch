v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ia: cmrr_db, ad_kohm, ad_err_pct of the three-OFCC transimpedance instrumentation amplifier, its measured terms, each cell's offsets and W-stage currents, and its settling after a small step (settle_pct, ad_peak_db)} -40 -760 0 0 0.5 0.5 {}
C {vsource.sym} 0 -400 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} 0 -430 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 -370 0 0 {name=l2 lab=GND}
C {vsource.sym} 100 -400 0 0 {name=Vmid value=\{vdd/2\}}
C {lab_pin.sym} 100 -430 0 0 {name=p3 sig_type=std_logic lab=vmid}
C {gnd.sym} 100 -370 0 0 {name=l4 lab=GND}
C {ofcc.sym} 560 -320 0 0 {name=xo1}
C {lab_pin.sym} 480 -360 0 0 {name=p9 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 480 -320 0 0 {name=p10 sig_type=std_logic lab=x1}
C {gnd.sym} 480 -280 0 0 {name=l11 lab=GND}
C {lab_pin.sym} 640 -360 0 1 {name=p12 sig_type=std_logic lab=w1}
C {lab_pin.sym} 640 -320 0 1 {name=p13 sig_type=std_logic lab=zp1}
C {lab_pin.sym} 640 -280 0 1 {name=p14 sig_type=std_logic lab=zn1}
C {lab_pin.sym} 560 -420 0 0 {name=p15 sig_type=std_logic lab=vdd}
C {gnd.sym} 560 -220 0 0 {name=l16 lab=GND}
C {ofcc.sym} 560 0 0 0 {name=xo2}
C {lab_pin.sym} 480 -40 0 0 {name=p17 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 480 0 0 0 {name=p18 sig_type=std_logic lab=x2}
C {gnd.sym} 480 40 0 0 {name=l19 lab=GND}
C {lab_pin.sym} 640 -40 0 1 {name=p20 sig_type=std_logic lab=w2}
C {lab_pin.sym} 640 0 0 1 {name=p21 sig_type=std_logic lab=zp2}
C {lab_pin.sym} 640 40 0 1 {name=p22 sig_type=std_logic lab=zn2}
C {lab_pin.sym} 560 -100 0 0 {name=p23 sig_type=std_logic lab=vdd}
C {gnd.sym} 560 100 0 0 {name=l24 lab=GND}
C {vsource.sym} 760 -400 0 0 {name=Vr1a value=0}
C {lab_pin.sym} 760 -430 0 0 {name=p25 sig_type=std_logic lab=w1}
C {lab_pin.sym} 760 -370 0 0 {name=p26 sig_type=std_logic lab=r1a}
C {sg13g2_pr/rppd.sym} 860 -400 0 0 {name=R1a w=\{w_ia_r1\} l=\{l_ia_r1\} m=1 b=0 model=rppd body=GND spiceprefix=X}
C {lab_pin.sym} 860 -430 0 0 {name=p27 sig_type=std_logic lab=r1a}
C {lab_pin.sym} 860 -370 0 0 {name=p28 sig_type=std_logic lab=x1}
C {vsource.sym} 760 -80 0 0 {name=Vr1b value=0}
C {lab_pin.sym} 760 -110 0 0 {name=p29 sig_type=std_logic lab=w2}
C {lab_pin.sym} 760 -50 0 0 {name=p30 sig_type=std_logic lab=r1b}
C {sg13g2_pr/rppd.sym} 860 -80 0 0 {name=R1b w=\{w_ia_r1\} l=\{l_ia_r1\} m=1 b=0 model=rppd body=GND spiceprefix=X}
C {lab_pin.sym} 860 -110 0 0 {name=p31 sig_type=std_logic lab=r1b}
C {lab_pin.sym} 860 -50 0 0 {name=p32 sig_type=std_logic lab=x2}
C {vsource.sym} 960 -400 0 0 {name=Vzp1 value=0}
C {lab_pin.sym} 960 -430 0 0 {name=p33 sig_type=std_logic lab=zp1}
C {lab_pin.sym} 960 -370 0 0 {name=p34 sig_type=std_logic lab=vmid}
C {vsource.sym} 1060 -400 0 0 {name=Vzn1 value=0}
C {lab_pin.sym} 1060 -430 0 0 {name=p35 sig_type=std_logic lab=zn1}
C {lab_pin.sym} 1060 -370 0 0 {name=p36 sig_type=std_logic lab=vmid}
C {vsource.sym} 960 -80 0 0 {name=Vzp2 value=0}
C {lab_pin.sym} 960 -110 0 0 {name=p37 sig_type=std_logic lab=zp2}
C {lab_pin.sym} 960 -50 0 0 {name=p38 sig_type=std_logic lab=vmid}
C {vsource.sym} 1060 -80 0 0 {name=Vzn2 value=0}
C {lab_pin.sym} 1060 -110 0 0 {name=p39 sig_type=std_logic lab=zn2}
C {lab_pin.sym} 1060 -50 0 0 {name=p40 sig_type=std_logic lab=vmid}
C {ofcc.sym} 560 320 0 0 {name=xo3}
C {lab_pin.sym} 480 280 0 0 {name=p41 sig_type=std_logic lab=w2}
C {lab_pin.sym} 480 320 0 0 {name=p42 sig_type=std_logic lab=x3}
C {gnd.sym} 480 360 0 0 {name=l43 lab=GND}
C {lab_pin.sym} 640 280 0 1 {name=p44 sig_type=std_logic lab=w3}
C {lab_pin.sym} 640 320 0 1 {name=p45 sig_type=std_logic lab=zp3}
C {lab_pin.sym} 640 360 0 1 {name=p46 sig_type=std_logic lab=zn3}
C {lab_pin.sym} 560 220 0 0 {name=p47 sig_type=std_logic lab=vdd}
C {gnd.sym} 560 420 0 0 {name=l48 lab=GND}
C {sg13g2_pr/rppd.sym} 760 240 0 0 {name=R2 w=\{w_ia_r2\} l=\{l_ia_r2\} m=1 b=0 model=rppd body=GND spiceprefix=X}
C {lab_pin.sym} 760 210 0 0 {name=p49 sig_type=std_logic lab=r2}
C {lab_pin.sym} 760 270 0 0 {name=p50 sig_type=std_logic lab=x3}
C {sg13g2_pr/rppd.sym} 860 240 0 0 {name=RF3 w=\{w_ia_rf\} l=\{l_ia_rf\} m=1 b=0 model=rppd body=GND spiceprefix=X}
C {lab_pin.sym} 860 210 0 0 {name=p51 sig_type=std_logic lab=w3}
C {lab_pin.sym} 860 270 0 0 {name=p52 sig_type=std_logic lab=x3}
C {sg13g2_pr/rppd.sym} 960 240 0 0 {name=R3 w=\{w_ia_r3\} l=\{l_ia_r3\} m=1 b=0 model=rppd body=GND spiceprefix=X}
C {lab_pin.sym} 960 210 0 0 {name=p53 sig_type=std_logic lab=zp3}
C {lab_pin.sym} 960 270 0 0 {name=p54 sig_type=std_logic lab=vmid}
C {vsource.sym} 1060 240 0 0 {name=Vzn3 value=0}
C {lab_pin.sym} 1060 210 0 0 {name=p55 sig_type=std_logic lab=zn3}
C {lab_pin.sym} 1060 270 0 0 {name=p56 sig_type=std_logic lab=vmid}
C {vsource.sym} 660 240 0 0 {name=Vr2 value=0}
C {lab_pin.sym} 660 210 0 0 {name=p57 sig_type=std_logic lab=w1}
C {lab_pin.sym} 660 270 0 0 {name=p58 sig_type=std_logic lab=r2}
C {code_shown.sym} 200 -560 0 0 {name=DRIVE only_toplevel=true value="
* one ac source split by frequency, so that one operating point serves both
* drives. The tank Lc, Cc blocks the common-mode path at 1000 Hz exactly and Ld, Cd
* the differential one at 1000.02 Hz, and the control block reads both points.
Vdrive drive 0 dc 0 ac 1
Lc drive tc 1p
Cc drive tc 25330.295910584446
Rc tc 0 1
Ld drive td 1p
Cd drive td 25329.28272914356
Rd td 0 1
* +td/2 + tc into X1, -td/2 + tc into X2
Gd1 vmid x1 td 0 0.5
Gc1 vmid x1 tc 0 1
Gd2 vmid x2 td 0 -0.5
Gc2 vmid x2 tc 0 1
* the small step of the settling check into X1, idle in the 1 kHz analysis
Istep vmid x1 dc 0 ac 0 pulse(0 \{istep\} 20n 1n 1n 1 2)
"}
C {code_shown.sym} -40 560 0 0 {name=MODELS only_toplevel=true value="
* models for a plain run at tt without mismatch, which signoff drops for its own
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
"}
C {code_shown.sym} -40 700 0 0 {name=PARAMS only_toplevel=true value="
* supply, 1.08 V for the cmrr row
.param vdd=1.08
* Ad = R1 R3 / R2 from the nominal resistors
.csparam ad_eq=\{ia_r1*ia_r3/ia_r2\}
* the settling check's step into X1, 0.5 mV at ZP3
.param istep=0.1u
.csparam istep=\{istep\}
"}
C {ia_nodeset.sym} 560 560 0 0 {name=NODESET}
C {code_shown.sym} 1200 600 0 0 {name=COPIES only_toplevel=true value="
* W-stage output devices Mop and Mon of each cell, copied
* the extracted cells renumber their devices, so each current is read on a kit device of
* the same size whose terminals are held at the cell's node voltages; mm_ok=0 gives the
* copy no mismatch draw of its own, and it sits after the cells so that theirs keep
* their order
Bmop1g mop1g 0 v=v(xo1.x1.gpw)
Bmop1d mop1d 0 v=v(xo1.x1.xbw.op)
Vmop1 vdd mop1s 0
XMop1 mop1d mop1g mop1s vdd sg13_lv_pmos w=\{w_op\} l=\{l_o\} ng=\{ng_u\} m=\{m_out\} mm_ok=0
Bmon1g mon1g 0 v=v(xo1.x1.gnw)
Bmon1d mon1d 0 v=v(xo1.x1.xbw.on)
Vmon1 mon1s 0 0
XMon1 mon1d mon1g mon1s 0 sg13_lv_nmos w=\{w_on\} l=\{l_o\} ng=\{ng_u\} m=\{m_out\} mm_ok=0
Bmop2g mop2g 0 v=v(xo2.x1.gpw)
Bmop2d mop2d 0 v=v(xo2.x1.xbw.op)
Vmop2 vdd mop2s 0
XMop2 mop2d mop2g mop2s vdd sg13_lv_pmos w=\{w_op\} l=\{l_o\} ng=\{ng_u\} m=\{m_out\} mm_ok=0
Bmon2g mon2g 0 v=v(xo2.x1.gnw)
Bmon2d mon2d 0 v=v(xo2.x1.xbw.on)
Vmon2 mon2s 0 0
XMon2 mon2d mon2g mon2s 0 sg13_lv_nmos w=\{w_on\} l=\{l_o\} ng=\{ng_u\} m=\{m_out\} mm_ok=0
Bmop3g mop3g 0 v=v(xo3.x1.gpw)
Bmop3d mop3d 0 v=v(xo3.x1.xbw.op)
Vmop3 vdd mop3s 0
XMop3 mop3d mop3g mop3s vdd sg13_lv_pmos w=\{w_op\} l=\{l_o\} ng=\{ng_u\} m=\{m_out\} mm_ok=0
Bmon3g mon3g 0 v=v(xo3.x1.gnw)
Bmon3d mon3d 0 v=v(xo3.x1.xbw.on)
Vmon3 mon3s 0 0
XMon3 mon3d mon3g mon3s 0 sg13_lv_nmos w=\{w_on\} l=\{l_o\} ng=\{ng_u\} m=\{m_out\} mm_ok=0
"}
C {code_shown.sym} 1200 -400 0 0 {name=NGSPICE only_toplevel=true value="
.control
set num_threads=1
let nofig = 1e99
let cmrr_db = nofig
let ad_kohm = nofig
let ad_err_pct = nofig
let acm_ad_re = nofig
let acm_ad_im = nofig
let t_dr1_re = nofig
let t_dr1_im = nofig
let t_beta3_re = nofig
let t_beta3_im = nofig
let t_zt_re = nofig
let t_zt_im = nofig
let t_rest_re = nofig
let t_rest_im = nofig
let ios_ua = nofig
let ix1_ua = nofig
let ix2_ua = nofig
let vos_x1_mv = nofig
let vos_x2_mv = nofig
let vos_x3_mv = nofig
let vos_w1_mv = nofig
let vos_w2_mv = nofig
let vos_w3_mv = nofig
let iop1_ua = nofig
let ion1_ua = nofig
let iop2_ua = nofig
let ion2_ua = nofig
let iop3_ua = nofig
let ion3_ua = nofig
let gain_w1 = nofig
let gain_w2 = nofig
let gain_w3 = nofig
* where Newton fails from the nodesets, gmin stepping and then source stepping, with
* 10 TOhm from every node to ground so that source stepping can finish; no transient
* op, which can run past signoff's time-out (The instrumentation amplifier and its
* CMRR, section Bench)
option rshunt=1e13
optran 1 1 1 0 1u 0
* the ac analysis's operating point is kept as plot op1, so that no second op is run
option keepopinfo

* points 0 (1000 Hz, differential alone) and 2 (1000.02 Hz, common mode alone), each
* node solved for a unit differential (d) and a unit common-mode (c) drive from the
* two points, so that what leaks through a tank is counted
ac lin 3 1000 1000.02
let det = v(td)[0] * v(tc)[2] - v(td)[2] * v(tc)[0]
let ad = (v(tc)[2] * v(zp3)[0] - v(tc)[0] * v(zp3)[2]) / det
let acm = (v(td)[0] * v(zp3)[2] - v(td)[2] * v(zp3)[0]) / det
let r = acm / ad

* terms of Acm/Ad under common mode: the two R1 as drawn, 1 - beta3, OFCC1's
* transimpedance against OFCC2's (each stage's W over its own R1), and what is left
let cw1 = (v(td)[0] * v(w1)[2] - v(td)[2] * v(w1)[0]) / det
let cw2 = (v(td)[0] * v(w2)[2] - v(td)[2] * v(w2)[0]) / det
let cx1 = (v(td)[0] * v(x1)[2] - v(td)[2] * v(x1)[0]) / det
let cx2 = (v(td)[0] * v(x2)[2] - v(td)[2] * v(x2)[0]) / det
let cx3 = (v(td)[0] * v(x3)[2] - v(td)[2] * v(x3)[0]) / det
let ci1 = (v(td)[0] * i(vr1a)[2] - v(td)[2] * i(vr1a)[0]) / det
let ci2 = (v(td)[0] * i(vr1b)[2] - v(td)[2] * i(vr1b)[0]) / det
* ohms_r1a, not r1a: r1a is a node of the bench, and where the let failed ngspice
* read that node's voltage in its place
let ohms_r1a = (cw1 - cx1) / ci1
let ohms_r1b = (cw2 - cx2) / ci2
let t_dr1 = 2 * (ohms_r1a - ohms_r1b) / (ohms_r1a + ohms_r1b)
let t_beta3 = (cw2 - cx3) / cw2
let t_zt = cw2 / ohms_r1b - cw1 / ohms_r1a
let t_rest = r - t_dr1 - t_beta3 - t_zt

let ad_mag = mag(ad)
let acm_ad_re = real(r)
let acm_ad_im = imag(r)
let t_dr1_re = real(t_dr1)
let t_dr1_im = imag(t_dr1)
let t_beta3_re = real(t_beta3)
let t_beta3_im = imag(t_beta3)
let t_zt_re = real(t_zt)
let t_zt_im = imag(t_zt)
let t_rest_re = real(t_rest)
let t_rest_im = imag(t_rest)

* DC offsets of each cell's followers, X over Y and W over the Zt node, the current from
* W1 through R2 into X3, and the currents from W1 and W2 through R1 into X1 and X2
let ios_ua = op1.i(vr2) * 1e6
let ix1_ua = op1.i(vr1a) * 1e6
let ix2_ua = op1.i(vr1b) * 1e6
let vos_x1_mv = (op1.v(x1) - op1.v(vmid)) * 1e3
let vos_x2_mv = (op1.v(x2) - op1.v(vmid)) * 1e3
let vos_x3_mv = (op1.v(x3) - op1.v(w2)) * 1e3
let vos_w1_mv = (op1.v(w1) - op1.v(xo1.x1.zt)) * 1e3
let vos_w2_mv = (op1.v(w2) - op1.v(xo2.x1.zt)) * 1e3
let vos_w3_mv = (op1.v(w3) - op1.v(xo3.x1.zt)) * 1e3

* W-stage output currents
let iop1_ua = op1.i(vmop1) * 1e6
let ion1_ua = op1.i(vmon1) * 1e6
let iop2_ua = op1.i(vmop2) * 1e6
let ion2_ua = op1.i(vmon2) * 1e6
let iop3_ua = op1.i(vmop3) * 1e6
let ion3_ua = op1.i(vmon3) * 1e6

* W followers' gain, W over the Zt node under common mode
let cw3 = (v(td)[0] * v(w3)[2] - v(td)[2] * v(w3)[0]) / det
let czt1 = (v(td)[0] * v(xo1.x1.zt)[2] - v(td)[2] * v(xo1.x1.zt)[0]) / det
let czt2 = (v(td)[0] * v(xo2.x1.zt)[2] - v(td)[2] * v(xo2.x1.zt)[0]) / det
let czt3 = (v(td)[0] * v(xo3.x1.zt)[2] - v(td)[2] * v(xo3.x1.zt)[0]) / det
let gain_w1 = mag(cw1 / czt1)
let gain_w2 = mag(cw2 / czt2)
let gain_w3 = mag(cw3 / czt3)
* under 1e-12, Acm/Ad is the rounding of the solve above, not a measurement
if ad_mag gt 0 and mag(r) gt 1e-12
  let cmrr_db = -20 * log10(mag(r))
  let ad_kohm = ad_mag / 1e3
  let ad_err_pct = abs(ad_mag / ad_eq - 1) * 100
end
let ok = (cmrr_db lt nofig) and (ad_kohm lt nofig) and (ad_err_pct lt nofig)
let ok = ok and (acm_ad_re lt nofig) and (acm_ad_im lt nofig)
let ok = ok and (t_dr1_re lt nofig) and (t_dr1_im lt nofig) and (t_beta3_re lt nofig) and (t_beta3_im lt nofig)
let ok = ok and (t_zt_re lt nofig) and (t_zt_im lt nofig) and (t_rest_re lt nofig) and (t_rest_im lt nofig)
let ok = ok and (ix1_ua lt nofig) and (ix2_ua lt nofig)
let ok = ok and (ios_ua lt nofig) and (vos_x1_mv lt nofig) and (vos_x2_mv lt nofig) and (vos_x3_mv lt nofig)
let ok = ok and (vos_w1_mv lt nofig) and (vos_w2_mv lt nofig) and (vos_w3_mv lt nofig) and (iop1_ua lt nofig)
let ok = ok and (ion1_ua lt nofig) and (iop2_ua lt nofig) and (ion2_ua lt nofig) and (iop3_ua lt nofig)
let ok = ok and (ion3_ua lt nofig) and (gain_w1 lt nofig) and (gain_w2 lt nofig) and (gain_w3 lt nofig)
if ok eq 0
  echo \\"ia: Ad, Acm or a term could not be measured: no figure is printed\\"
  quit 1
end
set cmrr_text = \\"$&cmrr_db\\"
echo \\"ad_kohm = $&ad_kohm\\"
echo \\"ad_err_pct = $&ad_err_pct\\"
echo \\"acm_ad_re = $&acm_ad_re\\"
echo \\"acm_ad_im = $&acm_ad_im\\"
echo \\"t_dr1_re = $&t_dr1_re\\"
echo \\"t_dr1_im = $&t_dr1_im\\"
echo \\"t_beta3_re = $&t_beta3_re\\"
echo \\"t_beta3_im = $&t_beta3_im\\"
echo \\"t_zt_re = $&t_zt_re\\"
echo \\"t_zt_im = $&t_zt_im\\"
echo \\"t_rest_re = $&t_rest_re\\"
echo \\"t_rest_im = $&t_rest_im\\"
echo \\"ios_ua = $&ios_ua\\"
echo \\"ix1_ua = $&ix1_ua\\"
echo \\"ix2_ua = $&ix2_ua\\"
echo \\"vos_x1_mv = $&vos_x1_mv\\"
echo \\"vos_x2_mv = $&vos_x2_mv\\"
echo \\"vos_x3_mv = $&vos_x3_mv\\"
echo \\"vos_w1_mv = $&vos_w1_mv\\"
echo \\"vos_w2_mv = $&vos_w2_mv\\"
echo \\"vos_w3_mv = $&vos_w3_mv\\"
echo \\"iop1_ua = $&iop1_ua\\"
echo \\"ion1_ua = $&ion1_ua\\"
echo \\"iop2_ua = $&iop2_ua\\"
echo \\"ion2_ua = $&ion2_ua\\"
echo \\"iop3_ua = $&iop3_ua\\"
echo \\"ion3_ua = $&ion3_ua\\"
echo \\"gain_w1 = $&gain_w1\\"
echo \\"gain_w2 = $&gain_w2\\"
echo \\"gain_w3 = $&gain_w3\\"

* Ad's peaking over frequency, from the step source alone: a screen beside settle_pct
alter @vdrive[acmag] = 0
alter @istep[acmag] = 1
ac dec 10 100k 100meg
let ad_f = mag(v(zp3))
if ad_f[0] le 0
  echo \\"ia: no response at ZP3 to the step source: no settling figure\\"
  quit 1
end
let ad_peak_db = 20 * log10(vecmax(ad_f) / ad_f[0])
echo \\"ad_peak_db = $&ad_peak_db\\"

* settling: ZP3's peak to peak from 1.5 to 2 us after the step, against the step Ad istep.
* Steps of at most 4 ns, since at 20 ns the trapezoidal rule read a growing ring of 23 MHz
* as one that settles
tran 4n 2u 0 4n
* a sample whose W stage has left its idle point can creep to its step for microseconds, so
* only a step that moved ZP3 by under a tenth of Ad istep is taken as missing
let zp3_moved = vecmax(abs(v(zp3) - v(zp3)[0]))
if zp3_moved lt 0.1 * ac1.ad_mag * istep
  echo \\"ia: the step did not reach ZP3: no settling figure\\"
  quit 1
end
meas tran zp3_late_max max v(zp3) from=1.5u to=2u
meas tran zp3_late_min min v(zp3) from=1.5u to=2u
let settle_pct = 100 * (zp3_late_max - zp3_late_min) / (ac1.ad_mag * istep)
echo \\"settle_pct = $&settle_pct\\"
* a sample that has not settled fails the cmrr row, whatever its 1 kHz figure
if settle_pct le 10
  echo \\"cmrr_db = $cmrr_text\\"
else
  echo \\"ia: ZP3 has not settled 2 us after a small step (settle_pct over 10): cmrr_db is not printed, so the sample fails the cmrr row\\"
end
.endc
"}
