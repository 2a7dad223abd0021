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
L 4 -60 100 -40 100 {}
L 4 -60 120 -40 120 {}
L 4 -60 140 -40 140 {}
L 4 -60 160 -40 160 {}
L 4 -60 180 -40 180 {}
L 4 -60 200 -40 200 {}
B 4 -40 -60 40 220 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=BP0 dir=inout sim_pinnumber=1}
B 5 -62.5 -22.5 -57.5 -17.5 {name=BP1 dir=inout sim_pinnumber=2}
B 5 -62.5 -2.5 -57.5 2.5 {name=BP2 dir=inout sim_pinnumber=3}
B 5 -62.5 17.5 -57.5 22.5 {name=BP3 dir=inout sim_pinnumber=4}
B 5 -62.5 37.5 -57.5 42.5 {name=BN0 dir=inout sim_pinnumber=5}
B 5 -62.5 57.5 -57.5 62.5 {name=BN1 dir=inout sim_pinnumber=6}
B 5 -62.5 77.5 -57.5 82.5 {name=BN2 dir=inout sim_pinnumber=7}
B 5 -62.5 97.5 -57.5 102.5 {name=BN3 dir=inout sim_pinnumber=8}
B 5 -62.5 117.5 -57.5 122.5 {name=B0 dir=inout sim_pinnumber=9}
B 5 -62.5 137.5 -57.5 142.5 {name=B1 dir=inout sim_pinnumber=10}
B 5 -62.5 157.5 -57.5 162.5 {name=B2 dir=inout sim_pinnumber=11}
B 5 -62.5 177.5 -57.5 182.5 {name=B3 dir=inout sim_pinnumber=12}
B 5 -62.5 197.5 -57.5 202.5 {name=VSS dir=inout sim_pinnumber=13}
T {BP0} -35 -45 0 0 0.12 0.12 {}
T {BP1} -35 -25 0 0 0.12 0.12 {}
T {BP2} -35 -5 0 0 0.12 0.12 {}
T {BP3} -35 15 0 0 0.12 0.12 {}
T {BN0} -35 35 0 0 0.12 0.12 {}
T {BN1} -35 55 0 0 0.12 0.12 {}
T {BN2} -35 75 0 0 0.12 0.12 {}
T {BN3} -35 95 0 0 0.12 0.12 {}
T {B0} -35 115 0 0 0.12 0.12 {}
T {B1} -35 135 0 0 0.12 0.12 {}
T {B2} -35 155 0 0 0.12 0.12 {}
T {B3} -35 175 0 0 0.12 0.12 {}
T {VSS} -35 195 0 0 0.12 0.12 {}
T {@symname} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 225 0 0 0.2 0.2 {hcenter=true}
