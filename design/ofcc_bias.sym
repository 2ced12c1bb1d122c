v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 60 0 {}
L 4 60 0 60 220 {}
L 4 60 220 -60 220 {}
L 4 -60 220 -60 0 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=IBM dir=inout sim_pinnumber=1}
T {IBM} -55 13 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vbn dir=inout sim_pinnumber=2}
T {vbn} -55 33 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vbp dir=inout sim_pinnumber=3}
T {vbp} -55 53 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vcn dir=inout sim_pinnumber=4}
T {vcn} -55 73 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vcp dir=inout sim_pinnumber=5}
T {vcp} -55 93 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vabn dir=inout sim_pinnumber=6}
T {vabn} -55 113 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=vcno dir=inout sim_pinnumber=7}
T {vcno} -55 133 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=vcpo dir=inout sim_pinnumber=8}
T {vcpo} -55 153 0 0 0.2 0.2 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=VDD dir=inout sim_pinnumber=9}
T {VDD} -55 173 0 0 0.2 0.2 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=VSS dir=inout sim_pinnumber=10}
T {VSS} -55 193 0 0 0.2 0.2 {}
T {@symname} -55 225 0 0 0.25 0.25 {}
T {@name} 65 -15 0 0 0.2 0.2 {}
