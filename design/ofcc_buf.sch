v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=inp}
C {iopin.sym} -300 30 0 0 {name=p1 lab=inn}
C {iopin.sym} -300 60 0 0 {name=p2 lab=out}
C {iopin.sym} -300 90 0 0 {name=p3 lab=gp}
C {iopin.sym} -300 120 0 0 {name=p4 lab=gn}
C {iopin.sym} -300 150 0 0 {name=p5 lab=vbn}
C {iopin.sym} -300 180 0 0 {name=p6 lab=vbp}
C {iopin.sym} -300 210 0 0 {name=p7 lab=vcn}
C {iopin.sym} -300 240 0 0 {name=p8 lab=vcp}
C {iopin.sym} -300 360 0 0 {name=p120 lab=vcno}
C {iopin.sym} -300 390 0 0 {name=p121 lab=vcpo}
C {iopin.sym} -300 270 0 0 {name=p9 lab=vabn}
C {iopin.sym} -300 300 0 0 {name=p10 lab=VDD}
C {iopin.sym} -300 330 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mtail w=\{w_un\} l=\{l_u\} ng=\{ng_u\} m=\{m_tail\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p12 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=p13 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=p14 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=p15 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Min1 w=\{w_pair\} l=\{l_pair\} ng=\{ng_pair\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=p16 lab=f1}
C {lab_pin.sym} 180 0 0 0 {name=p17 lab=inn}
C {lab_pin.sym} 220 30 0 1 {name=p18 lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=p19 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Min2 w=\{w_pair\} l=\{l_pair\} ng=\{ng_pair\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p20 lab=f2}
C {lab_pin.sym} 380 0 0 0 {name=p21 lab=inp}
C {lab_pin.sym} 420 30 0 1 {name=p22 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=p23 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mtop1 w=\{w_up\} l=\{l_u\} ng=\{ng_u\} m=\{m_top\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=p24 lab=f1}
C {lab_pin.sym} 580 0 0 0 {name=p25 lab=vbp}
C {lab_pin.sym} 620 -30 0 1 {name=p26 lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=p27 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Mtop2 w=\{w_up\} l=\{l_u\} ng=\{ng_u\} m=\{m_top\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=p28 lab=f2}
C {lab_pin.sym} 780 0 0 0 {name=p29 lab=vbp}
C {lab_pin.sym} 820 -30 0 1 {name=p30 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=p31 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mpc1 w=\{w_cp\} l=\{l_c\} ng=\{ng_u\} m=\{m_fold\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=p32 lab=a1}
C {lab_pin.sym} 980 0 0 0 {name=p33 lab=vcp}
C {lab_pin.sym} 1020 -30 0 1 {name=p34 lab=f1}
C {lab_pin.sym} 1020 0 0 1 {name=p35 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=Mpc2 w=\{w_cp\} l=\{l_c\} ng=\{ng_u\} m=\{m_fold\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=p36 lab=gp}
C {lab_pin.sym} -20 180 0 0 {name=p37 lab=vcp}
C {lab_pin.sym} 20 150 0 1 {name=p38 lab=f2}
C {lab_pin.sym} 20 180 0 1 {name=p39 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 180 0 0 {name=Mfl w=\{w_f\} l=\{l_f\} ng=\{ng_u\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=p40 lab=gp}
C {lab_pin.sym} 180 180 0 0 {name=p41 lab=vabn}
C {lab_pin.sym} 220 210 0 1 {name=p42 lab=gn}
C {lab_pin.sym} 220 180 0 1 {name=p43 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=Mnc1 w=\{w_cn\} l=\{l_c\} ng=\{ng_u\} m=\{m_fold\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=p44 lab=a1}
C {lab_pin.sym} 380 180 0 0 {name=p45 lab=vcn}
C {lab_pin.sym} 420 210 0 1 {name=p46 lab=b1}
C {lab_pin.sym} 420 180 0 1 {name=p47 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 180 0 0 {name=Mnc2 w=\{w_cn\} l=\{l_c\} ng=\{ng_u\} m=\{m_fold\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 150 0 1 {name=p48 lab=gn}
C {lab_pin.sym} 580 180 0 0 {name=p49 lab=vcn}
C {lab_pin.sym} 620 210 0 1 {name=p50 lab=b2}
C {lab_pin.sym} 620 180 0 1 {name=p51 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=Mm1 w=\{w_un\} l=\{l_u\} ng=\{ng_u\} m=\{m_fold\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 150 0 1 {name=p52 lab=b1}
C {lab_pin.sym} 780 180 0 0 {name=p53 lab=a1}
C {lab_pin.sym} 820 210 0 1 {name=p54 lab=VSS}
C {lab_pin.sym} 820 180 0 1 {name=p55 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 180 0 0 {name=Mm2 w=\{w_un\} l=\{l_u\} ng=\{ng_u\} m=\{m_fold\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 150 0 1 {name=p56 lab=b2}
C {lab_pin.sym} 980 180 0 0 {name=p57 lab=a1}
C {lab_pin.sym} 1020 210 0 1 {name=p58 lab=VSS}
C {lab_pin.sym} 1020 180 0 1 {name=p59 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=Mop w=\{w_op\} l=\{l_o\} ng=\{ng_u\} m=\{m_out\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=p60 lab=op}
C {lab_pin.sym} -20 360 0 0 {name=p61 lab=gp}
C {lab_pin.sym} 20 330 0 1 {name=p62 lab=VDD}
C {lab_pin.sym} 20 360 0 1 {name=p63 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 360 0 0 {name=Mopc w=\{w_cp\} l=\{l_c\} ng=\{ng_u\} m=\{m_out\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 390 0 1 {name=p64 lab=out}
C {lab_pin.sym} 180 360 0 0 {name=p65 lab=vcpo}
C {lab_pin.sym} 220 330 0 1 {name=p66 lab=op}
C {lab_pin.sym} 220 360 0 1 {name=p67 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=Mon w=\{w_on\} l=\{l_o\} ng=\{ng_u\} m=\{m_out\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=p68 lab=on}
C {lab_pin.sym} 380 360 0 0 {name=p69 lab=gn}
C {lab_pin.sym} 420 390 0 1 {name=p70 lab=VSS}
C {lab_pin.sym} 420 360 0 1 {name=p71 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=Monc w=\{w_cn\} l=\{l_c\} ng=\{ng_u\} m=\{m_out\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=p72 lab=out}
C {lab_pin.sym} 580 360 0 0 {name=p73 lab=vcno}
C {lab_pin.sym} 620 390 0 1 {name=p74 lab=on}
C {lab_pin.sym} 620 360 0 1 {name=p75 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=Cmp w=\{w_cm\} l=\{l_cm\} ng=\{ng_u\} m=\{m_cmp\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=p76 lab=out}
C {lab_pin.sym} 780 360 0 0 {name=p77 lab=f2}
C {lab_pin.sym} 820 390 0 1 {name=p78 lab=out}
C {lab_pin.sym} 820 360 0 1 {name=p79 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=Cmn w=\{w_cm\} l=\{l_cm\} ng=\{ng_u\} m=\{m_cmn\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=p80 lab=b2}
C {lab_pin.sym} 980 360 0 0 {name=p81 lab=out}
C {lab_pin.sym} 1020 390 0 1 {name=p82 lab=b2}
C {lab_pin.sym} 1020 360 0 1 {name=p83 lab=VSS}
T {ofcc_buf: unity-gain buffer of the X and W stages.} -300 -250 0 0 0.3 0.3 {}
T {NMOS pair (inp +, inn -) into a folded cascode; one NMOS floating device (Mfl, gate vabn) sets the} -300 -225 0 0 0.3 0.3 {}
T {class-AB current of the cascoded common-source outputs Mop/Mon; gp, gn go out to the copies.} -300 -200 0 0 0.3 0.3 {}
T {Compensation, MOS gates: Cmp from out to f2 and Cmn from out to b2, the sources of the output-side cascodes (cascode compensation).} -300 -175 0 0 0.3 0.3 {}
