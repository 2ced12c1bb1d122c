v {xschem version=3.4.4 file_version=1.2
* Starting guesses for the operating point of cell ofcc, instance xdut, in the
* benches app, zt and step: every net of the cell that is not a port or a
* device's internal node. The numbers are the operating point of the schematic
* in bench app at ss_rlo, 27 C, 1.2 V (design/ofcc.param as `canvey size` wrote it
* from design/targets.toml in the commit that brought this text; ngspice op and
* 'print all'), rounded to 1 mV; nets that sit below VDD are written as
* vdd minus their drop, the tails below Y as vdd/2 minus theirs.
* The point ss_rlo, 27 C is the one from which Newton converges at once at all 45
* points of the specification on the schematic; numbers from tt, 27 C left the
* six points at ss, -40 C and ss_rlo, 125 C, 1.2 V to gmin stepping.
* Why all of them: with only the five bias nets set (up to commit 8b1f53b),
* every op needed gmin stepping, and on signoff's extractions, which differ
* from run to run, that and source stepping failed at ss, -40 C in 3 of 144
* op runs (48 extractions at ss_rlo -40 C 1.2 V, ss_rhi -40 C 1.32 V and
* tt -40 C 1.2 V; a fourth ended in a transient op). With these, Newton
* converged at once in all 2880 op runs of 64 extractions at the 45 points
* (op-only copies of the app deck, ngspice -b).
* The same test on the sized design: Newton converges at once at all 45 points on
* the schematic.
* Nodesets only start the solver: the solution they lead to is checked by the
* benches' figures. A change of sizes calls for new numbers here.
}
G {}
K {type=netlist_commands
format="
.nodeset v(xdut.vabn)=0.885 v(xdut.vbn)=0.443 v(xdut.vbp)=\{vdd-0.551\} v(xdut.vcn)=0.635
+ v(xdut.vcp)=\{vdd-0.734\} v(xdut.x1.gnw)=0.458 v(xdut.x1.gnx)=0.458 v(xdut.x1.gpw)=\{vdd-0.509\}
+ v(xdut.x1.gpx)=\{vdd-0.507\} v(xdut.x1.nn1)=0.262 v(xdut.x1.np1)=\{vdd-0.267\} v(xdut.x1.pn1)=0.263
+ v(xdut.x1.pp1)=\{vdd-0.267\} v(xdut.x1.qn)=0.427 v(xdut.x1.qn2)=0.253 v(xdut.x1.qn3)=0.266
+ v(xdut.x1.qp)=\{vdd-0.529\} v(xdut.x1.qp1)=\{vdd-0.268\} v(xdut.x1.qp2)=\{vdd-0.267\} v(xdut.x1.xbw.a1)=0.452
+ v(xdut.x1.xbw.b1)=0.244 v(xdut.x1.xbw.b2)=0.245 v(xdut.x1.xbw.f1)=\{vdd-0.257\} v(xdut.x1.xbw.f2)=\{vdd-0.255\}
+ v(xdut.x1.xbw.on)=0.263 v(xdut.x1.xbw.op)=\{vdd-0.267\} v(xdut.x1.xbw.tail)=\{vdd/2-0.339\} v(xdut.x1.xbx.a1)=0.452
+ v(xdut.x1.xbx.b1)=0.244 v(xdut.x1.xbx.b2)=0.245 v(xdut.x1.xbx.f1)=\{vdd-0.257\} v(xdut.x1.xbx.f2)=\{vdd-0.255\}
+ v(xdut.x1.xbx.on)=0.263 v(xdut.x1.xbx.op)=\{vdd-0.268\} v(xdut.x1.xbx.tail)=\{vdd/2-0.339\} v(xdut.x1.zn1)=0.263
+ v(xdut.x1.zp1)=\{vdd-0.268\} v(xdut.x1.zt)=\{vdd/2\} v(xdut.x2.ab1)=0.468 v(xdut.x2.b2c)=0.294
+ v(xdut.x2.br)=0.070 v(xdut.x2.ib1)=0.000 v(xdut.x2.st)=0.015
"}
V {}
S {}
T {@name: starting guesses for cell ofcc (ofcc_nodeset.sym)} 0 0 0 0 0.3 0.3 {}
E {}
