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
L 4 -60 0 -40 0 {}
L 4 -60 40 -40 40 {}
L 4 -60 80 -40 80 {}
B 4 -40 -60 40 100 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=OUTP dir=inout sim_pinnumber=1}
B 5 -62.5 -2.5 -57.5 2.5 {name=OUTN dir=inout sim_pinnumber=2}
B 5 -62.5 37.5 -57.5 42.5 {name=S dir=inout sim_pinnumber=3}
B 5 -62.5 77.5 -57.5 82.5 {name=VSS dir=inout sim_pinnumber=4}
T {OUTP} -35 -45 0 0 0.15 0.15 {}
T {OUTN} -35 -5 0 0 0.15 0.15 {}
T {S} -35 35 0 0 0.15 0.15 {}
T {VSS} -35 75 0 0 0.15 0.15 {}
T {@symname} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
