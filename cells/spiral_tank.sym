v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
B 4 -40 -40 40 40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=LA dir=inout sim_pinnumber=1}
B 5 -62.5 17.5 -57.5 22.5 {name=LB dir=inout sim_pinnumber=2}
B 5 57.5 -2.5 62.5 2.5 {name=VSS dir=inout sim_pinnumber=3}
T {LA} -35 -25 0 0 0.15 0.15 {}
T {LB} -35 15 0 0 0.15 0.15 {}
T {VSS} 35 -5 0 1 0.15 0.15 {}
T {@symname} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
