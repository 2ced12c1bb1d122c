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
C {iopin.sym} -300 150 0 0 {name=p5 lab=IBM}
C {iopin.sym} -300 180 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 210 0 0 {name=p7 lab=VSS}
C {ofcc_core.sym} -700 0 0 0 {name=x1}
C {lab_pin.sym} -780 20 0 0 {name=p8 lab=Y}
C {lab_pin.sym} -780 40 0 0 {name=p9 lab=X}
C {lab_pin.sym} -780 60 0 0 {name=p10 lab=W}
C {lab_pin.sym} -780 80 0 0 {name=p11 lab=ZP}
C {lab_pin.sym} -780 100 0 0 {name=p12 lab=ZN}
C {lab_pin.sym} -780 120 0 0 {name=p13 lab=vbn}
C {lab_pin.sym} -780 140 0 0 {name=p14 lab=vbp}
C {lab_pin.sym} -780 160 0 0 {name=p15 lab=vcn}
C {lab_pin.sym} -780 180 0 0 {name=p16 lab=vcp}
C {lab_pin.sym} -780 200 0 0 {name=p17 lab=vabn}
C {lab_pin.sym} -780 220 0 0 {name=p30 lab=vcno}
C {lab_pin.sym} -780 240 0 0 {name=p31 lab=vcpo}
C {lab_pin.sym} -780 260 0 0 {name=p18 lab=VDD}
C {lab_pin.sym} -780 280 0 0 {name=p19 lab=VSS}
C {ofcc_bias.sym} -1100 0 0 0 {name=x2}
C {lab_pin.sym} -1180 20 0 0 {name=p20 lab=IBM}
C {lab_pin.sym} -1180 40 0 0 {name=p21 lab=vbn}
C {lab_pin.sym} -1180 60 0 0 {name=p22 lab=vbp}
C {lab_pin.sym} -1180 80 0 0 {name=p23 lab=vcn}
C {lab_pin.sym} -1180 100 0 0 {name=p24 lab=vcp}
C {lab_pin.sym} -1180 120 0 0 {name=p25 lab=vabn}
C {lab_pin.sym} -1180 140 0 0 {name=p32 lab=vcno}
C {lab_pin.sym} -1180 160 0 0 {name=p33 lab=vcpo}
C {lab_pin.sym} -1180 180 0 0 {name=p26 lab=VDD}
C {lab_pin.sym} -1180 200 0 0 {name=p27 lab=VSS}
T {ofcc: the OFCC core and its bias as one cell. Sizes are names from design/ofcc.param.} -300 -250 0 0 0.3 0.3 {}
