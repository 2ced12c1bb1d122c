v {xschem version=3.4.7 file_version=1.2
* the nets of xo1, xo2 and xo3 that ofcc_nodeset.sym names for xdut, and the bench's
* own nets between the cells, from an ngspice op of the schematic in bench ia at tt,
* 27 C, 1.08 V without mismatch ('print all' on build/benches/ia.spice, rounded to
* 1 mV). The bench's own nets are set too, because a sample whose resistors' ends start
* at 0 V leaves Newton (The instrumentation amplifier and its CMRR, section Sign-off).
* the bench's figures check the solution that these lead to
* new sizes call for new numbers
}
G {}
K {type=netlist_commands
format="
.nodeset v(xo1.vabn)=0.723 v(xo1.vbn)=0.367 v(xo1.vbp)=0.605 v(xo1.vcn)=0.534 v(xo1.vcno)=0.586
+ v(xo1.vcp)=0.445 v(xo1.vcpo)=0.403 v(xo1.x1.gnw)=0.375 v(xo1.x1.gnx)=0.375 v(xo1.x1.gpw)=0.635
+ v(xo1.x1.gpx)=0.633 v(xo1.x1.nn1)=0.226 v(xo1.x1.np1)=0.851 v(xo1.x1.pn1)=0.269 v(xo1.x1.pp1)=0.815
+ v(xo1.x1.qn)=0.359 v(xo1.x1.qn2)=0.217 v(xo1.x1.qn3)=0.272 v(xo1.x1.qp)=0.612 v(xo1.x1.qp1)=0.814
+ v(xo1.x1.qp2)=0.851 v(xo1.x1.xbw.a1)=0.370 v(xo1.x1.xbw.b1)=0.213 v(xo1.x1.xbw.b2)=0.213 v(xo1.x1.xbw.f1)=0.854
+ v(xo1.x1.xbw.f2)=0.855 v(xo1.x1.xbw.on)=0.269 v(xo1.x1.xbw.op)=0.815 v(xo1.x1.xbw.tail)=0.258 v(xo1.x1.xbx.a1)=0.370
+ v(xo1.x1.xbx.b1)=0.213 v(xo1.x1.xbx.b2)=0.213 v(xo1.x1.xbx.f1)=0.854 v(xo1.x1.xbx.f2)=0.855 v(xo1.x1.xbx.on)=0.269
+ v(xo1.x1.xbx.op)=0.816 v(xo1.x1.xbx.tail)=0.258 v(xo1.x1.zn1)=0.269 v(xo1.x1.zp1)=0.816 v(xo1.x1.zt)=0.540
+ v(xo1.x2.ab1)=0.378 v(xo1.x2.b2c)=0.269 v(xo1.x2.br)=0.077 v(xo1.x2.ib1)=0.000 v(xo1.x2.st)=0.000
.nodeset v(xo2.vabn)=0.723 v(xo2.vbn)=0.367 v(xo2.vbp)=0.605 v(xo2.vcn)=0.534 v(xo2.vcno)=0.586
+ v(xo2.vcp)=0.445 v(xo2.vcpo)=0.403 v(xo2.x1.gnw)=0.375 v(xo2.x1.gnx)=0.375 v(xo2.x1.gpw)=0.633
+ v(xo2.x1.gpx)=0.633 v(xo2.x1.nn1)=0.225 v(xo2.x1.np1)=0.851 v(xo2.x1.pn1)=0.269 v(xo2.x1.pp1)=0.816
+ v(xo2.x1.qn)=0.361 v(xo2.x1.qn2)=0.216 v(xo2.x1.qn3)=0.272 v(xo2.x1.qp)=0.613 v(xo2.x1.qp1)=0.815
+ v(xo2.x1.qp2)=0.851 v(xo2.x1.xbw.a1)=0.370 v(xo2.x1.xbw.b1)=0.213 v(xo2.x1.xbw.b2)=0.213 v(xo2.x1.xbw.f1)=0.854
+ v(xo2.x1.xbw.f2)=0.855 v(xo2.x1.xbw.on)=0.269 v(xo2.x1.xbw.op)=0.816 v(xo2.x1.xbw.tail)=0.258 v(xo2.x1.xbx.a1)=0.370
+ v(xo2.x1.xbx.b1)=0.213 v(xo2.x1.xbx.b2)=0.213 v(xo2.x1.xbx.f1)=0.854 v(xo2.x1.xbx.f2)=0.855 v(xo2.x1.xbx.on)=0.269
+ v(xo2.x1.xbx.op)=0.816 v(xo2.x1.xbx.tail)=0.258 v(xo2.x1.zn1)=0.269 v(xo2.x1.zp1)=0.816 v(xo2.x1.zt)=0.540
+ v(xo2.x2.ab1)=0.378 v(xo2.x2.b2c)=0.269 v(xo2.x2.br)=0.077 v(xo2.x2.ib1)=0.000 v(xo2.x2.st)=0.000
.nodeset v(xo3.vabn)=0.723 v(xo3.vbn)=0.367 v(xo3.vbp)=0.605 v(xo3.vcn)=0.534 v(xo3.vcno)=0.586
+ v(xo3.vcp)=0.445 v(xo3.vcpo)=0.403 v(xo3.x1.gnw)=0.374 v(xo3.x1.gnx)=0.375 v(xo3.x1.gpw)=0.632
+ v(xo3.x1.gpx)=0.633 v(xo3.x1.nn1)=0.224 v(xo3.x1.np1)=0.851 v(xo3.x1.pn1)=0.269 v(xo3.x1.pp1)=0.817
+ v(xo3.x1.qn)=0.363 v(xo3.x1.qn2)=0.215 v(xo3.x1.qn3)=0.272 v(xo3.x1.qp)=0.613 v(xo3.x1.qp1)=0.815
+ v(xo3.x1.qp2)=0.851 v(xo3.x1.xbw.a1)=0.370 v(xo3.x1.xbw.b1)=0.213 v(xo3.x1.xbw.b2)=0.213 v(xo3.x1.xbw.f1)=0.854
+ v(xo3.x1.xbw.f2)=0.855 v(xo3.x1.xbw.on)=0.269 v(xo3.x1.xbw.op)=0.817 v(xo3.x1.xbw.tail)=0.258 v(xo3.x1.xbx.a1)=0.370
+ v(xo3.x1.xbx.b1)=0.213 v(xo3.x1.xbx.b2)=0.213 v(xo3.x1.xbx.f1)=0.854 v(xo3.x1.xbx.f2)=0.855 v(xo3.x1.xbx.on)=0.269
+ v(xo3.x1.xbx.op)=0.816 v(xo3.x1.xbx.tail)=0.258 v(xo3.x1.zn1)=0.269 v(xo3.x1.zp1)=0.816 v(xo3.x1.zt)=0.540
+ v(xo3.x2.ab1)=0.378 v(xo3.x2.b2c)=0.269 v(xo3.x2.br)=0.077 v(xo3.x2.ib1)=0.000 v(xo3.x2.st)=0.000
.nodeset v(x1)=0.540 v(w1)=0.540 v(r1a)=0.540 v(x2)=0.540 v(w2)=0.540 v(r1b)=0.540
+ v(x3)=0.540 v(w3)=0.540 v(zp3)=0.540 v(r2)=0.540
"}
V {}
S {}
T {@name: starting guesses for bench ia (ia_nodeset.sym)} 0 0 0 0 0.3 0.3 {}
E {}
