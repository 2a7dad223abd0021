v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 -60 60 -40 60 {}
L 4 -60 80 -40 80 {}
B 4 -40 -60 40 100 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=TP dir=inout sim_pinnumber=1}
B 5 -62.5 -22.5 -57.5 -17.5 {name=TN dir=inout sim_pinnumber=2}
B 5 -62.5 -2.5 -57.5 2.5 {name=B0 dir=inout sim_pinnumber=3}
B 5 -62.5 17.5 -57.5 22.5 {name=B1 dir=inout sim_pinnumber=4}
B 5 -62.5 37.5 -57.5 42.5 {name=B2 dir=inout sim_pinnumber=5}
B 5 -62.5 57.5 -57.5 62.5 {name=B3 dir=inout sim_pinnumber=6}
B 5 -62.5 77.5 -57.5 82.5 {name=VSS dir=inout sim_pinnumber=7}
T {TP} -35 -45 0 0 0.12 0.12 {}
T {TN} -35 -25 0 0 0.12 0.12 {}
T {B0} -35 -5 0 0 0.12 0.12 {}
T {B1} -35 15 0 0 0.12 0.12 {}
T {B2} -35 35 0 0 0.12 0.12 {}
T {B3} -35 55 0 0 0.12 0.12 {}
T {VSS} -35 75 0 0 0.12 0.12 {}
T {@symname} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
