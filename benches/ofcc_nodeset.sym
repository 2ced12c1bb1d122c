v {xschem version=3.4.4 file_version=1.2
* every net of xdut that is neither a port nor a device's internal node, from an
* ngspice op of the schematic in bench app at ss_rlo, 27 C, 1.2 V ('print all',
* rounded to 1 mV). From ss_rlo, 27 C Newton converges at once at all 45 points on
* the schematic. With the five bias nets alone every op needed gmin stepping, and on
* signoff's extractions that and source stepping failed at ss, -40 C in 3 of 144 runs.
* three sets, chosen by vdd (under 1.14 V, under 1.26 V, above). A net below VDD
* keeps its drop from VDD at 1.2 V, and the tails below Y keep theirs from VDD/2.
* numbers, not expressions of vdd, because ngspice 45 stops with '.nodeset syntax
* error' on an expression for a node that the circuit lacks, as in an extraction
* whose nets signoff cannot name (the fault rppd_short)
* rbm, between the rppd's two bars, has none, since with KLU (the startup bench)
* ngspice cannot set one there ('KLU mode cannot create a new element')
* the benches' figures check the solution that these lead to
* new sizes call for new numbers
}
G {}
K {type=netlist_commands
format="
.if (vdd < 1.14)
.nodeset v(xdut.vabn)=0.865 v(xdut.vbn)=0.430 v(xdut.vbp)=0.543 v(xdut.vcn)=0.607 v(xdut.vcp)=0.370
+ v(xdut.x1.gnw)=0.449 v(xdut.x1.gnx)=0.449 v(xdut.x1.gpw)=0.580 v(xdut.x1.gpx)=0.582 v(xdut.x1.nn1)=0.243
+ v(xdut.x1.np1)=0.828 v(xdut.x1.pn1)=0.244 v(xdut.x1.pp1)=0.828 v(xdut.x1.qn)=0.417 v(xdut.x1.qn2)=0.234
+ v(xdut.x1.qn3)=0.247 v(xdut.x1.qp)=0.562 v(xdut.x1.qp1)=0.827 v(xdut.x1.qp2)=0.828 v(xdut.x1.xbw.a1)=0.437
+ v(xdut.x1.xbw.b1)=0.226 v(xdut.x1.xbw.b2)=0.227 v(xdut.x1.xbw.f1)=0.836 v(xdut.x1.xbw.f2)=0.838 v(xdut.x1.xbw.on)=0.244
+ v(xdut.x1.xbw.op)=0.828 v(xdut.x1.xbw.tail)=0.208 v(xdut.x1.xbx.a1)=0.437 v(xdut.x1.xbx.b1)=0.226 v(xdut.x1.xbx.b2)=0.227
+ v(xdut.x1.xbx.f1)=0.836 v(xdut.x1.xbx.f2)=0.838 v(xdut.x1.xbx.on)=0.244 v(xdut.x1.xbx.op)=0.827 v(xdut.x1.xbx.tail)=0.208
+ v(xdut.x1.zn1)=0.244 v(xdut.x1.zp1)=0.827 v(xdut.x1.zt)=0.540 v(xdut.x2.ab1)=0.457 v(xdut.x2.b2c)=0.284
+ v(xdut.x2.br)=0.081 v(xdut.x2.ib1)=0.000 v(xdut.x2.st)=0.000
.elseif (vdd < 1.26)
.nodeset v(xdut.vabn)=0.865 v(xdut.vbn)=0.430 v(xdut.vbp)=0.663 v(xdut.vcn)=0.607 v(xdut.vcp)=0.490
+ v(xdut.x1.gnw)=0.449 v(xdut.x1.gnx)=0.449 v(xdut.x1.gpw)=0.700 v(xdut.x1.gpx)=0.702 v(xdut.x1.nn1)=0.243
+ v(xdut.x1.np1)=0.948 v(xdut.x1.pn1)=0.244 v(xdut.x1.pp1)=0.948 v(xdut.x1.qn)=0.417 v(xdut.x1.qn2)=0.234
+ v(xdut.x1.qn3)=0.247 v(xdut.x1.qp)=0.682 v(xdut.x1.qp1)=0.947 v(xdut.x1.qp2)=0.948 v(xdut.x1.xbw.a1)=0.437
+ v(xdut.x1.xbw.b1)=0.226 v(xdut.x1.xbw.b2)=0.227 v(xdut.x1.xbw.f1)=0.956 v(xdut.x1.xbw.f2)=0.958 v(xdut.x1.xbw.on)=0.244
+ v(xdut.x1.xbw.op)=0.948 v(xdut.x1.xbw.tail)=0.268 v(xdut.x1.xbx.a1)=0.437 v(xdut.x1.xbx.b1)=0.226 v(xdut.x1.xbx.b2)=0.227
+ v(xdut.x1.xbx.f1)=0.956 v(xdut.x1.xbx.f2)=0.958 v(xdut.x1.xbx.on)=0.244 v(xdut.x1.xbx.op)=0.947 v(xdut.x1.xbx.tail)=0.268
+ v(xdut.x1.zn1)=0.244 v(xdut.x1.zp1)=0.947 v(xdut.x1.zt)=0.600 v(xdut.x2.ab1)=0.457 v(xdut.x2.b2c)=0.284
+ v(xdut.x2.br)=0.081 v(xdut.x2.ib1)=0.000 v(xdut.x2.st)=0.000
.else
.nodeset v(xdut.vabn)=0.865 v(xdut.vbn)=0.430 v(xdut.vbp)=0.783 v(xdut.vcn)=0.607 v(xdut.vcp)=0.610
+ v(xdut.x1.gnw)=0.449 v(xdut.x1.gnx)=0.449 v(xdut.x1.gpw)=0.820 v(xdut.x1.gpx)=0.822 v(xdut.x1.nn1)=0.243
+ v(xdut.x1.np1)=1.068 v(xdut.x1.pn1)=0.244 v(xdut.x1.pp1)=1.068 v(xdut.x1.qn)=0.417 v(xdut.x1.qn2)=0.234
+ v(xdut.x1.qn3)=0.247 v(xdut.x1.qp)=0.802 v(xdut.x1.qp1)=1.067 v(xdut.x1.qp2)=1.068 v(xdut.x1.xbw.a1)=0.437
+ v(xdut.x1.xbw.b1)=0.226 v(xdut.x1.xbw.b2)=0.227 v(xdut.x1.xbw.f1)=1.076 v(xdut.x1.xbw.f2)=1.078 v(xdut.x1.xbw.on)=0.244
+ v(xdut.x1.xbw.op)=1.068 v(xdut.x1.xbw.tail)=0.328 v(xdut.x1.xbx.a1)=0.437 v(xdut.x1.xbx.b1)=0.226 v(xdut.x1.xbx.b2)=0.227
+ v(xdut.x1.xbx.f1)=1.076 v(xdut.x1.xbx.f2)=1.078 v(xdut.x1.xbx.on)=0.244 v(xdut.x1.xbx.op)=1.067 v(xdut.x1.xbx.tail)=0.328
+ v(xdut.x1.zn1)=0.244 v(xdut.x1.zp1)=1.067 v(xdut.x1.zt)=0.660 v(xdut.x2.ab1)=0.457 v(xdut.x2.b2c)=0.284
+ v(xdut.x2.br)=0.081 v(xdut.x2.ib1)=0.000 v(xdut.x2.st)=0.000
.endif
"}
V {}
S {}
T {@name: starting guesses for cell ofcc (ofcc_nodeset.sym)} 0 0 0 0 0.3 0.3 {}
E {}
