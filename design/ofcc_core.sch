v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=Y}
C {iopin.sym} -300 30 0 0 {name=p1 lab=X}
C {iopin.sym} -300 60 0 0 {name=p2 lab=W}
C {iopin.sym} -300 90 0 0 {name=p3 lab=ZP}
C {iopin.sym} -300 120 0 0 {name=p4 lab=ZN}
C {iopin.sym} -300 150 0 0 {name=p5 lab=vbn}
C {iopin.sym} -300 180 0 0 {name=p6 lab=vbp}
C {iopin.sym} -300 210 0 0 {name=p7 lab=vcn}
C {iopin.sym} -300 240 0 0 {name=p8 lab=vcp}
C {iopin.sym} -300 270 0 0 {name=p9 lab=vabn}
C {iopin.sym} -300 300 0 0 {name=p10 lab=VDD}
C {iopin.sym} -300 330 0 0 {name=p11 lab=VSS}
C {iopin.sym} -300 360 0 0 {name=p120 lab=vcno}
C {iopin.sym} -300 390 0 0 {name=p121 lab=vcpo}
C {ofcc_buf.sym} -700 0 0 0 {name=xbx}
C {lab_pin.sym} -780 20 0 0 {name=p12 lab=Y}
C {lab_pin.sym} -780 40 0 0 {name=p13 lab=X}
C {lab_pin.sym} -780 60 0 0 {name=p14 lab=X}
C {lab_pin.sym} -780 80 0 0 {name=p15 lab=gpx}
C {lab_pin.sym} -780 100 0 0 {name=p16 lab=gnx}
C {lab_pin.sym} -780 120 0 0 {name=p17 lab=vbn}
C {lab_pin.sym} -780 140 0 0 {name=p18 lab=vbp}
C {lab_pin.sym} -780 160 0 0 {name=p19 lab=vcn}
C {lab_pin.sym} -780 180 0 0 {name=p20 lab=vcp}
C {lab_pin.sym} -780 200 0 0 {name=p21 lab=vabn}
C {lab_pin.sym} -780 220 0 0 {name=p122 lab=vcno}
C {lab_pin.sym} -780 240 0 0 {name=p123 lab=vcpo}
C {lab_pin.sym} -780 260 0 0 {name=p22 lab=VDD}
C {lab_pin.sym} -780 280 0 0 {name=p23 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mzp w=\{w_op\} l=\{l_o\} ng=\{ng_u\} m=\{m_zt\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=p24 lab=zp1}
C {lab_pin.sym} 180 0 0 0 {name=p25 lab=gpx}
C {lab_pin.sym} 220 -30 0 1 {name=p26 lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=p27 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mzpc w=\{w_cp\} l=\{l_c\} ng=\{ng_u\} m=\{m_zt\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=p28 lab=zt}
C {lab_pin.sym} 380 0 0 0 {name=p29 lab=vcpo}
C {lab_pin.sym} 420 -30 0 1 {name=p30 lab=zp1}
C {lab_pin.sym} 420 0 0 1 {name=p31 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mzn w=\{w_on\} l=\{l_o\} ng=\{ng_u\} m=\{m_zt\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p32 lab=zn1}
C {lab_pin.sym} 580 0 0 0 {name=p33 lab=gnx}
C {lab_pin.sym} 620 30 0 1 {name=p34 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=p35 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mznc w=\{w_cn\} l=\{l_c\} ng=\{ng_u\} m=\{m_zt\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p36 lab=zt}
C {lab_pin.sym} 780 0 0 0 {name=p37 lab=vcno}
C {lab_pin.sym} 820 30 0 1 {name=p38 lab=zn1}
C {lab_pin.sym} 820 0 0 1 {name=p39 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Cz w=\{w_cz\} l=\{l_cz\} ng=\{ng_u\} m=\{m_cz\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=p40 lab=X}
C {lab_pin.sym} 980 0 0 0 {name=p41 lab=zt}
C {lab_pin.sym} 1020 -30 0 1 {name=p42 lab=X}
C {lab_pin.sym} 1020 0 0 1 {name=p43 lab=X}
C {ofcc_buf.sym} -1100 0 0 0 {name=xbw}
C {lab_pin.sym} -1180 20 0 0 {name=p44 lab=zt}
C {lab_pin.sym} -1180 40 0 0 {name=p45 lab=W}
C {lab_pin.sym} -1180 60 0 0 {name=p46 lab=W}
C {lab_pin.sym} -1180 80 0 0 {name=p47 lab=gpw}
C {lab_pin.sym} -1180 100 0 0 {name=p48 lab=gnw}
C {lab_pin.sym} -1180 120 0 0 {name=p49 lab=vbn}
C {lab_pin.sym} -1180 140 0 0 {name=p50 lab=vbp}
C {lab_pin.sym} -1180 160 0 0 {name=p51 lab=vcn}
C {lab_pin.sym} -1180 180 0 0 {name=p52 lab=vcp}
C {lab_pin.sym} -1180 200 0 0 {name=p53 lab=vabn}
C {lab_pin.sym} -1180 220 0 0 {name=p124 lab=vcno}
C {lab_pin.sym} -1180 240 0 0 {name=p125 lab=vcpo}
C {lab_pin.sym} -1180 260 0 0 {name=p54 lab=VDD}
C {lab_pin.sym} -1180 280 0 0 {name=p55 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 180 0 0 {name=Mpp w=\{w_op\} l=\{l_o\} ng=\{ng_u\} m=\{m_out\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=p56 lab=pp1}
C {lab_pin.sym} 180 180 0 0 {name=p57 lab=gpw}
C {lab_pin.sym} 220 150 0 1 {name=p58 lab=VDD}
C {lab_pin.sym} 220 180 0 1 {name=p59 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 180 0 0 {name=Mppc w=\{w_cp\} l=\{l_c\} ng=\{ng_u\} m=\{m_out\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=p60 lab=ZP}
C {lab_pin.sym} 380 180 0 0 {name=p61 lab=vcpo}
C {lab_pin.sym} 420 150 0 1 {name=p62 lab=pp1}
C {lab_pin.sym} 420 180 0 1 {name=p63 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 180 0 0 {name=Mpn w=\{w_on\} l=\{l_o\} ng=\{ng_u\} m=\{m_out\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 150 0 1 {name=p64 lab=pn1}
C {lab_pin.sym} 580 180 0 0 {name=p65 lab=gnw}
C {lab_pin.sym} 620 210 0 1 {name=p66 lab=VSS}
C {lab_pin.sym} 620 180 0 1 {name=p67 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=Mpnc w=\{w_cn\} l=\{l_c\} ng=\{ng_u\} m=\{m_out\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 150 0 1 {name=p68 lab=ZP}
C {lab_pin.sym} 780 180 0 0 {name=p69 lab=vcno}
C {lab_pin.sym} 820 210 0 1 {name=p70 lab=pn1}
C {lab_pin.sym} 820 180 0 1 {name=p71 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 180 0 0 {name=Mqp w=\{w_op\} l=\{l_o\} ng=\{ng_u\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 210 0 1 {name=p72 lab=qp1}
C {lab_pin.sym} 980 180 0 0 {name=p73 lab=gpw}
C {lab_pin.sym} 1020 150 0 1 {name=p74 lab=VDD}
C {lab_pin.sym} 1020 180 0 1 {name=p75 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=Mqpc w=\{w_cp\} l=\{l_c\} ng=\{ng_u\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=p76 lab=qn}
C {lab_pin.sym} -20 360 0 0 {name=p77 lab=vcpo}
C {lab_pin.sym} 20 330 0 1 {name=p78 lab=qp1}
C {lab_pin.sym} 20 360 0 1 {name=p79 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=Mqnc w=\{w_cn\} l=\{l_c\} ng=\{ng_u\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=p80 lab=qn}
C {lab_pin.sym} 180 360 0 0 {name=p81 lab=vcn}
C {lab_pin.sym} 220 390 0 1 {name=p82 lab=qn2}
C {lab_pin.sym} 220 360 0 1 {name=p83 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=Mqnm w=\{w_un\} l=\{l_u\} ng=\{ng_u\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=p84 lab=qn2}
C {lab_pin.sym} 380 360 0 0 {name=p85 lab=qn}
C {lab_pin.sym} 420 390 0 1 {name=p86 lab=VSS}
C {lab_pin.sym} 420 360 0 1 {name=p87 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=Mnno w=\{w_un\} l=\{l_u\} ng=\{ng_u\} m=\{m_out\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=p88 lab=nn1}
C {lab_pin.sym} 580 360 0 0 {name=p89 lab=qn}
C {lab_pin.sym} 620 390 0 1 {name=p90 lab=VSS}
C {lab_pin.sym} 620 360 0 1 {name=p91 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=Mnnoc w=\{w_cn\} l=\{l_c\} ng=\{ng_u\} m=\{m_out\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=p92 lab=ZN}
C {lab_pin.sym} 780 360 0 0 {name=p93 lab=vcn}
C {lab_pin.sym} 820 390 0 1 {name=p94 lab=nn1}
C {lab_pin.sym} 820 360 0 1 {name=p95 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=Mqn w=\{w_on\} l=\{l_o\} ng=\{ng_u\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=p96 lab=qn3}
C {lab_pin.sym} 980 360 0 0 {name=p97 lab=gnw}
C {lab_pin.sym} 1020 390 0 1 {name=p98 lab=VSS}
C {lab_pin.sym} 1020 360 0 1 {name=p99 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=Mqnc2 w=\{w_cn\} l=\{l_c\} ng=\{ng_u\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=p100 lab=qp}
C {lab_pin.sym} -20 540 0 0 {name=p101 lab=vcno}
C {lab_pin.sym} 20 570 0 1 {name=p102 lab=qn3}
C {lab_pin.sym} 20 540 0 1 {name=p103 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 540 0 0 {name=Mqpc2 w=\{w_cp\} l=\{l_c\} ng=\{ng_u\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=p104 lab=qp}
C {lab_pin.sym} 180 540 0 0 {name=p105 lab=vcp}
C {lab_pin.sym} 220 510 0 1 {name=p106 lab=qp2}
C {lab_pin.sym} 220 540 0 1 {name=p107 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 540 0 0 {name=Mqpm w=\{w_up\} l=\{l_u\} ng=\{ng_u\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=p108 lab=qp2}
C {lab_pin.sym} 380 540 0 0 {name=p109 lab=qp}
C {lab_pin.sym} 420 510 0 1 {name=p110 lab=VDD}
C {lab_pin.sym} 420 540 0 1 {name=p111 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 540 0 0 {name=Mnpo w=\{w_up\} l=\{l_u\} ng=\{ng_u\} m=\{m_out\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=p112 lab=np1}
C {lab_pin.sym} 580 540 0 0 {name=p113 lab=qp}
C {lab_pin.sym} 620 510 0 1 {name=p114 lab=VDD}
C {lab_pin.sym} 620 540 0 1 {name=p115 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 540 0 0 {name=Mnpoc w=\{w_cp\} l=\{l_c\} ng=\{ng_u\} m=\{m_out\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=p116 lab=ZN}
C {lab_pin.sym} 780 540 0 0 {name=p117 lab=vcp}
C {lab_pin.sym} 820 510 0 1 {name=p118 lab=np1}
C {lab_pin.sym} 820 540 0 1 {name=p119 lab=VDD}
T {ofcc_core: CCII+ (buffer xbx, Y to X), the cascoded Zt node zt with its MOS-gate capacitor Cz,} -300 -250 0 0 0.3 0.3 {}
T {the W stage (buffer xbw, zt to W), cascoded 1:1 copies of the W devices to ZP,} -300 -225 0 0 0.3 0.3 {}
T {and quarter-scale copies turned by cascoded 1:m_out mirrors to ZN (opposite sign).} -300 -200 0 0 0.3 0.3 {}
