v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 -60 -80 {}
L 4 60 -80 80 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 -80 80 -60 80 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
L 4 60 80 80 80 {}
L 4 0 120 0 140 {}
B 4 -60 -100 60 120 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=TP dir=inout sim_pinnumber=1}
B 5 77.5 -82.5 82.5 -77.5 {name=TN dir=inout sim_pinnumber=2}
B 5 -82.5 -42.5 -77.5 -37.5 {name=BP0 dir=inout sim_pinnumber=3}
B 5 -82.5 -2.5 -77.5 2.5 {name=BP1 dir=inout sim_pinnumber=4}
B 5 -82.5 37.5 -77.5 42.5 {name=BP2 dir=inout sim_pinnumber=5}
B 5 -82.5 77.5 -77.5 82.5 {name=BP3 dir=inout sim_pinnumber=6}
B 5 77.5 -42.5 82.5 -37.5 {name=BN0 dir=inout sim_pinnumber=7}
B 5 77.5 -2.5 82.5 2.5 {name=BN1 dir=inout sim_pinnumber=8}
B 5 77.5 37.5 82.5 42.5 {name=BN2 dir=inout sim_pinnumber=9}
B 5 77.5 77.5 82.5 82.5 {name=BN3 dir=inout sim_pinnumber=10}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout sim_pinnumber=11}
T {TP} -55 -85 0 0 0.15 0.15 {}
T {TN} 55 -85 0 1 0.15 0.15 {}
T {BP0} -55 -45 0 0 0.15 0.15 {}
T {BP1} -55 -5 0 0 0.15 0.15 {}
T {BP2} -55 35 0 0 0.15 0.15 {}
T {BP3} -55 75 0 0 0.15 0.15 {}
T {BN0} 55 -45 0 1 0.15 0.15 {}
T {BN1} 55 -5 0 1 0.15 0.15 {}
T {BN2} 55 35 0 1 0.15 0.15 {}
T {BN3} 55 75 0 1 0.15 0.15 {}
T {VSS} -10 105 0 0 0.15 0.15 {}
T {@symname} 0 -115 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 125 0 0 0.2 0.2 {hcenter=true}
