v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
L 4 -80 40 -60 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=Y dir=in sim_pinnumber=1}
B 5 -82.5 -2.5 -77.5 2.5 {name=X dir=inout sim_pinnumber=2}
B 5 77.5 -42.5 82.5 -37.5 {name=W dir=out sim_pinnumber=3}
B 5 77.5 -2.5 82.5 2.5 {name=ZP dir=out sim_pinnumber=4}
B 5 77.5 37.5 82.5 42.5 {name=ZN dir=out sim_pinnumber=5}
B 5 -82.5 37.5 -77.5 42.5 {name=IBM dir=out sim_pinnumber=6}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout sim_pinnumber=7}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout sim_pinnumber=8}
T {Y} -55 -47 0 0 0.2 0.2 {}
T {X} -55 -7 0 0 0.2 0.2 {}
T {IBM} -55 33 0 0 0.2 0.2 {}
T {W} 55 -47 0 1 0.2 0.2 {}
T {ZP} 55 -7 0 1 0.2 0.2 {}
T {ZN} 55 33 0 1 0.2 0.2 {}
T {VDD} -12 -75 0 0 0.2 0.2 {}
T {VSS} -12 63 0 0 0.2 0.2 {}
T {@symname} -20 -25 0 0 0.3 0.3 {}
T {@name} 65 -95 0 0 0.2 0.2 {}
