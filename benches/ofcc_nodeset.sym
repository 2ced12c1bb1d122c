v {xschem version=3.4.4 file_version=1.2
* every net of xdut that is neither a port nor a device's internal node, from ngspice ops
* of the schematic in bench app (mos_ss, res_typ, 27 C) at 1.08, 1.2 and 1.32 V ('print
* all' on build/benches/app.spice, rounded to 1 mV), one set for each supply, chosen by vdd
* (under 1.14 V, under 1.26 V, above). Every inner net is set, since the bias nets alone
* leave the op to gmin stepping.
* numbers, not expressions of vdd, because ngspice 45 stops with '.nodeset syntax
* error' on an expression for a node that the circuit lacks, as in a faulted cell
* whose nets signoff cannot name
* rbm, between the rppd's two bars, has none, since with KLU (the startup bench)
* ngspice cannot set one there ('KLU mode cannot create a new element')
* the benches' figures check the solution that these lead to
* new sizes call for new numbers
}
G {}
K {type=netlist_commands
format="
.if (vdd < 1.14)
.nodeset v(xdut.vabn)=0.840 v(xdut.vbn)=0.415 v(xdut.vbp)=0.558 v(xdut.vcn)=0.576 v(xdut.vcno)=0.632
+ v(xdut.vcp)=0.402 v(xdut.vcpo)=0.361 v(xdut.x1.gnw)=0.430 v(xdut.x1.gnx)=0.430 v(xdut.x1.gpw)=0.598
+ v(xdut.x1.gpx)=0.599 v(xdut.x1.nn1)=0.223 v(xdut.x1.np1)=0.846 v(xdut.x1.pn1)=0.271 v(xdut.x1.pp1)=0.812
+ v(xdut.x1.qn)=0.396 v(xdut.x1.qn2)=0.215 v(xdut.x1.qn3)=0.273 v(xdut.x1.qp)=0.582 v(xdut.x1.qp1)=0.811
+ v(xdut.x1.qp2)=0.846 v(xdut.x1.xbw.a1)=0.425 v(xdut.x1.xbw.b1)=0.204 v(xdut.x1.xbw.b2)=0.205 v(xdut.x1.xbw.f1)=0.859
+ v(xdut.x1.xbw.f2)=0.860 v(xdut.x1.xbw.on)=0.271 v(xdut.x1.xbw.op)=0.812 v(xdut.x1.xbw.tail)=0.221 v(xdut.x1.xbx.a1)=0.425
+ v(xdut.x1.xbx.b1)=0.204 v(xdut.x1.xbx.b2)=0.205 v(xdut.x1.xbx.f1)=0.859 v(xdut.x1.xbx.f2)=0.860 v(xdut.x1.xbx.on)=0.271
+ v(xdut.x1.xbx.op)=0.811 v(xdut.x1.xbx.tail)=0.221 v(xdut.x1.zn1)=0.271 v(xdut.x1.zp1)=0.811 v(xdut.x1.zt)=0.540
+ v(xdut.x2.ab1)=0.444 v(xdut.x2.b2c)=0.257 v(xdut.x2.br)=0.075 v(xdut.x2.ib1)=0.000 v(xdut.x2.st)=0.000
.elseif (vdd < 1.26)
.nodeset v(xdut.vabn)=0.843 v(xdut.vbn)=0.416 v(xdut.vbp)=0.677 v(xdut.vcn)=0.579 v(xdut.vcno)=0.635
+ v(xdut.vcp)=0.514 v(xdut.vcpo)=0.472 v(xdut.x1.gnw)=0.440 v(xdut.x1.gnx)=0.440 v(xdut.x1.gpw)=0.708
+ v(xdut.x1.gpx)=0.710 v(xdut.x1.nn1)=0.222 v(xdut.x1.np1)=0.964 v(xdut.x1.pn1)=0.272 v(xdut.x1.pp1)=0.929
+ v(xdut.x1.qn)=0.408 v(xdut.x1.qn2)=0.213 v(xdut.x1.qn3)=0.276 v(xdut.x1.qp)=0.691 v(xdut.x1.qp1)=0.928
+ v(xdut.x1.qp2)=0.965 v(xdut.x1.xbw.a1)=0.422 v(xdut.x1.xbw.b1)=0.208 v(xdut.x1.xbw.b2)=0.209 v(xdut.x1.xbw.f1)=0.970
+ v(xdut.x1.xbw.f2)=0.972 v(xdut.x1.xbw.on)=0.272 v(xdut.x1.xbw.op)=0.929 v(xdut.x1.xbw.tail)=0.275 v(xdut.x1.xbx.a1)=0.422
+ v(xdut.x1.xbx.b1)=0.208 v(xdut.x1.xbx.b2)=0.209 v(xdut.x1.xbx.f1)=0.970 v(xdut.x1.xbx.f2)=0.972 v(xdut.x1.xbx.on)=0.272
+ v(xdut.x1.xbx.op)=0.928 v(xdut.x1.xbx.tail)=0.275 v(xdut.x1.zn1)=0.272 v(xdut.x1.zp1)=0.928 v(xdut.x1.zt)=0.600
+ v(xdut.x2.ab1)=0.446 v(xdut.x2.b2c)=0.265 v(xdut.x2.br)=0.076 v(xdut.x2.ib1)=0.000 v(xdut.x2.st)=0.000
.else
.nodeset v(xdut.vabn)=0.845 v(xdut.vbn)=0.417 v(xdut.vbp)=0.797 v(xdut.vcn)=0.581 v(xdut.vcno)=0.638
+ v(xdut.vcp)=0.627 v(xdut.vcpo)=0.584 v(xdut.x1.gnw)=0.448 v(xdut.x1.gnx)=0.448 v(xdut.x1.gpw)=0.820
+ v(xdut.x1.gpx)=0.822 v(xdut.x1.nn1)=0.222 v(xdut.x1.np1)=1.082 v(xdut.x1.pn1)=0.272 v(xdut.x1.pp1)=1.046
+ v(xdut.x1.qn)=0.418 v(xdut.x1.qn2)=0.211 v(xdut.x1.qn3)=0.278 v(xdut.x1.qp)=0.801 v(xdut.x1.qp1)=1.045
+ v(xdut.x1.qp2)=1.083 v(xdut.x1.xbw.a1)=0.419 v(xdut.x1.xbw.b1)=0.211 v(xdut.x1.xbw.b2)=0.212 v(xdut.x1.xbw.f1)=1.083
+ v(xdut.x1.xbw.f2)=1.085 v(xdut.x1.xbw.on)=0.272 v(xdut.x1.xbw.op)=1.046 v(xdut.x1.xbw.tail)=0.329 v(xdut.x1.xbx.a1)=0.419
+ v(xdut.x1.xbx.b1)=0.211 v(xdut.x1.xbx.b2)=0.212 v(xdut.x1.xbx.f1)=1.083 v(xdut.x1.xbx.f2)=1.085 v(xdut.x1.xbx.on)=0.272
+ v(xdut.x1.xbx.op)=1.045 v(xdut.x1.xbx.tail)=0.329 v(xdut.x1.zn1)=0.272 v(xdut.x1.zp1)=1.045 v(xdut.x1.zt)=0.660
+ v(xdut.x2.ab1)=0.447 v(xdut.x2.b2c)=0.271 v(xdut.x2.br)=0.077 v(xdut.x2.ib1)=0.000 v(xdut.x2.st)=0.000
.endif
"}
V {}
S {}
T {@name: starting guesses for cell ofcc (ofcc_nodeset.sym)} 0 0 0 0 0.3 0.3 {}
E {}
