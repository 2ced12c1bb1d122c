v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=IBM}
C {iopin.sym} -300 30 0 0 {name=p1 lab=vbn}
C {iopin.sym} -300 60 0 0 {name=p2 lab=vbp}
C {iopin.sym} -300 90 0 0 {name=p3 lab=vcn}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vcp}
C {iopin.sym} -300 150 0 0 {name=p5 lab=vabn}
C {iopin.sym} -300 180 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 210 0 0 {name=p7 lab=VSS}
C {iopin.sym} -300 240 0 0 {name=p80 lab=vcno}
C {iopin.sym} -300 270 0 0 {name=p81 lab=vcpo}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB1 w=\{w_un\} l=\{l_u\} ng=\{ng_u\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p8 lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=p9 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=p10 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MB2 w=\{w_un\} l=\{l_u\} ng=\{ng_u\} m=\{k_b\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=p12 lab=b2c}
C {lab_pin.sym} 180 0 0 0 {name=p13 lab=vbn}
C {lab_pin.sym} 220 30 0 1 {name=p14 lab=br}
C {lab_pin.sym} 220 0 0 1 {name=p15 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RB1 w=\{w_rb\} l=\{l_rb\} m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=p16 lab=br}
C {lab_pin.sym} 400 30 0 1 {name=p17 lab=rbm}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RB2 w=\{w_rb\} l=\{l_rb\} m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=p78 lab=rbm}
C {lab_pin.sym} 480 30 0 1 {name=p79 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MB2C w=\{w_cn\} l=\{l_c\} ng=\{ng_u\} m=\{k_b\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p18 lab=vbp}
C {lab_pin.sym} 580 0 0 0 {name=p19 lab=vcn}
C {lab_pin.sym} 620 30 0 1 {name=p20 lab=b2c}
C {lab_pin.sym} 620 0 0 1 {name=p21 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MB3 w=\{w_up\} l=\{l_u\} ng=\{ng_u\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=p22 lab=vbp}
C {lab_pin.sym} 780 0 0 0 {name=p23 lab=vbp}
C {lab_pin.sym} 820 -30 0 1 {name=p24 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=p25 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MB4 w=\{w_up\} l=\{l_u\} ng=\{ng_u\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=p26 lab=vbn}
C {lab_pin.sym} 980 0 0 0 {name=p27 lab=vbp}
C {lab_pin.sym} 1020 -30 0 1 {name=p28 lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=p29 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MS3 w=\{w_st\} l=\{l_st\} ng=\{ng_u\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=p30 lab=st}
C {lab_pin.sym} -20 180 0 0 {name=p31 lab=vcn}
C {lab_pin.sym} 20 150 0 1 {name=p32 lab=vcp}
C {lab_pin.sym} 20 180 0 1 {name=p33 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 180 0 0 {name=MS2 w=\{w_un\} l=\{l_u\} ng=\{ng_u\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=p34 lab=st}
C {lab_pin.sym} 180 180 0 0 {name=p35 lab=vbn}
C {lab_pin.sym} 220 210 0 1 {name=p36 lab=VSS}
C {lab_pin.sym} 220 180 0 1 {name=p37 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=MS1 w=\{w_inj\} l=\{l_inj\} ng=\{ng_u\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=p38 lab=vbp}
C {lab_pin.sym} 380 180 0 0 {name=p39 lab=st}
C {lab_pin.sym} 420 210 0 1 {name=p40 lab=VSS}
C {lab_pin.sym} 420 180 0 1 {name=p41 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 180 0 0 {name=MD1 w=\{w_up\} l=\{l_u\} ng=\{ng_u\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 210 0 1 {name=p42 lab=vcn}
C {lab_pin.sym} 580 180 0 0 {name=p43 lab=vbp}
C {lab_pin.sym} 620 150 0 1 {name=p44 lab=VDD}
C {lab_pin.sym} 620 180 0 1 {name=p45 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=MBCN w=\{w_bcn\} l=\{l_bcn\} ng=\{ng_u\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 150 0 1 {name=p46 lab=vcn}
C {lab_pin.sym} 780 180 0 0 {name=p47 lab=vcn}
C {lab_pin.sym} 820 210 0 1 {name=p48 lab=VSS}
C {lab_pin.sym} 820 180 0 1 {name=p49 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 180 0 0 {name=MD2 w=\{w_un\} l=\{l_u\} ng=\{ng_u\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 150 0 1 {name=p50 lab=vcp}
C {lab_pin.sym} 980 180 0 0 {name=p51 lab=vbn}
C {lab_pin.sym} 1020 210 0 1 {name=p52 lab=VSS}
C {lab_pin.sym} 1020 180 0 1 {name=p53 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MBCP w=\{w_bcp\} l=\{l_bcp\} ng=\{ng_u\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=p54 lab=vcp}
C {lab_pin.sym} -20 360 0 0 {name=p55 lab=vcp}
C {lab_pin.sym} 20 330 0 1 {name=p56 lab=VDD}
C {lab_pin.sym} 20 360 0 1 {name=p57 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 360 0 0 {name=MD3 w=\{w_up\} l=\{l_u\} ng=\{ng_u\} m=\{m_ab\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 390 0 1 {name=p58 lab=vabn}
C {lab_pin.sym} 180 360 0 0 {name=p59 lab=vbp}
C {lab_pin.sym} 220 330 0 1 {name=p60 lab=VDD}
C {lab_pin.sym} 220 360 0 1 {name=p61 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=MAF w=\{w_f\} l=\{l_f\} ng=\{ng_u\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=p62 lab=vabn}
C {lab_pin.sym} 380 360 0 0 {name=p63 lab=vabn}
C {lab_pin.sym} 420 390 0 1 {name=p64 lab=ab1}
C {lab_pin.sym} 420 360 0 1 {name=p65 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=MAR w=\{w_on\} l=\{l_o\} ng=\{ng_u\} m=\{m_ab\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=p66 lab=ab1}
C {lab_pin.sym} 580 360 0 0 {name=p67 lab=ab1}
C {lab_pin.sym} 620 390 0 1 {name=p68 lab=VSS}
C {lab_pin.sym} 620 360 0 1 {name=p69 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=MIB w=\{w_un\} l=\{l_u\} ng=\{ng_u\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=p70 lab=ib1}
C {lab_pin.sym} 780 360 0 0 {name=p71 lab=vbn}
C {lab_pin.sym} 820 390 0 1 {name=p72 lab=VSS}
C {lab_pin.sym} 820 360 0 1 {name=p73 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=MIBC w=\{w_cn\} l=\{l_c\} ng=\{ng_u\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=p74 lab=IBM}
C {lab_pin.sym} 980 360 0 0 {name=p75 lab=vcn}
C {lab_pin.sym} 1020 390 0 1 {name=p76 lab=ib1}
C {lab_pin.sym} 1020 360 0 1 {name=p77 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MD4 w=\{w_up\} l=\{l_u\} ng=\{ng_u\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p82 lab=vcno}
C {lab_pin.sym} -20 540 0 0 {name=p83 lab=vbp}
C {lab_pin.sym} 20 510 0 1 {name=p84 lab=VDD}
C {lab_pin.sym} 20 540 0 1 {name=p85 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=MBCNO w=\{w_bcno\} l=\{l_bcno\} ng=\{ng_u\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=p86 lab=vcno}
C {lab_pin.sym} 180 540 0 0 {name=p87 lab=vcno}
C {lab_pin.sym} 220 570 0 1 {name=p88 lab=VSS}
C {lab_pin.sym} 220 540 0 1 {name=p89 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 540 0 0 {name=MD5 w=\{w_un\} l=\{l_u\} ng=\{ng_u\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 510 0 1 {name=p90 lab=vcpo}
C {lab_pin.sym} 380 540 0 0 {name=p91 lab=vbn}
C {lab_pin.sym} 420 570 0 1 {name=p92 lab=VSS}
C {lab_pin.sym} 420 540 0 1 {name=p93 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 540 0 0 {name=MBCPO w=\{w_bcpo\} l=\{l_bcpo\} ng=\{ng_u\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=p94 lab=vcpo}
C {lab_pin.sym} 580 540 0 0 {name=p95 lab=vcpo}
C {lab_pin.sym} 620 510 0 1 {name=p96 lab=VDD}
C {lab_pin.sym} 620 540 0 1 {name=p97 lab=VDD}
T {ofcc_bias: beta multiplier (MB1..MB4, rppd RB1 + RB2 in series, MB2 cascoded by MB2C), start-up MS1..MS3,} -300 -250 0 0 0.3 0.3 {}
T {cascode gate bias vcn/vcp of the folds and mirrors and vcno/vcpo of the output stages from long diodes, class-AB gate vabn, cascoded IBM copy.} -300 -225 0 0 0.3 0.3 {}
T {Start-up: MS3 (source vcp, gate vcn) conducts while the core is off (vcp near VDD, vcn near VSS) and pulls st up;} -300 -200 0 0 0.3 0.3 {}
T {MS1 (gate st) then pulls vbp down. Running, MS2 (gate vbn) holds st near VSS and MS3's VSG is vcp - vcn, about 0.3 V at most.} -300 -175 0 0 0.3 0.3 {}
