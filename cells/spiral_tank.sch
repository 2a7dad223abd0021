v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {spiral_tank: the VCO's tank, symmetric spiral without a centre tap over grounded patterned shield
sub = shield ground and substrate (VSS)
w, s, d, nr_r: the kit deck's reading of the layout (build/geom/spiral_tank.json)} -200 -200 0 0 0.3 0.3 {}
N 0 -80 0 -40 {lab=LA}
N 0 40 0 80 {lab=LB}
N 40 40 80 40 {lab=VSS}
C {cells/inductor.sym} 0 0 0 0 {name=L1
spiceprefix=X
device=inductor
w=24.812u
s=2.02u
d=188.812u
nr_r=2}
C {devices/iopin.sym} 0 -80 3 0 {name=p1 lab=LA}
C {devices/iopin.sym} 0 80 1 0 {name=p2 lab=LB}
C {devices/iopin.sym} 80 40 0 0 {name=p3 lab=VSS}
