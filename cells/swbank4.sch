v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swbank4: the bank's switches, kit sg13_lv_nmos, body VSS (ptap ring)
bit k: one device of 2^k unit switches of 9 fingers x 5 um, L 0.13 um, between BPk and BNk, gate Bk} -300 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MS0
l=0.13u
w=45u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -180 -30 -140 -30 {lab=BP0}
C {devices/lab_pin.sym} -140 -30 0 0 {name=lMS0D sig_type=std_logic lab=BP0}
N -220 0 -260 0 {lab=B0}
C {devices/lab_pin.sym} -260 0 2 0 {name=lMS0G sig_type=std_logic lab=B0}
N -180 30 -140 30 {lab=BN0}
C {devices/lab_pin.sym} -140 30 0 0 {name=lMS0S sig_type=std_logic lab=BN0}
N -180 0 -140 0 {lab=VSS}
C {devices/lab_pin.sym} -140 0 0 0 {name=lMS0B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS1
l=0.13u
w=90u
ng=18
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 60 -30 {lab=BP1}
C {devices/lab_pin.sym} 60 -30 0 0 {name=lMS1D sig_type=std_logic lab=BP1}
N -20 0 -60 0 {lab=B1}
C {devices/lab_pin.sym} -60 0 2 0 {name=lMS1G sig_type=std_logic lab=B1}
N 20 30 60 30 {lab=BN1}
C {devices/lab_pin.sym} 60 30 0 0 {name=lMS1S sig_type=std_logic lab=BN1}
N 20 0 60 0 {lab=VSS}
C {devices/lab_pin.sym} 60 0 0 0 {name=lMS1B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MS2
l=0.13u
w=180u
ng=36
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 -30 260 -30 {lab=BP2}
C {devices/lab_pin.sym} 260 -30 0 0 {name=lMS2D sig_type=std_logic lab=BP2}
N 180 0 140 0 {lab=B2}
C {devices/lab_pin.sym} 140 0 2 0 {name=lMS2G sig_type=std_logic lab=B2}
N 220 30 260 30 {lab=BN2}
C {devices/lab_pin.sym} 260 30 0 0 {name=lMS2S sig_type=std_logic lab=BN2}
N 220 0 260 0 {lab=VSS}
C {devices/lab_pin.sym} 260 0 0 0 {name=lMS2B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MS3
l=0.13u
w=360u
ng=72
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 -30 460 -30 {lab=BP3}
C {devices/lab_pin.sym} 460 -30 0 0 {name=lMS3D sig_type=std_logic lab=BP3}
N 380 0 340 0 {lab=B3}
C {devices/lab_pin.sym} 340 0 2 0 {name=lMS3G sig_type=std_logic lab=B3}
N 420 30 460 30 {lab=BN3}
C {devices/lab_pin.sym} 460 30 0 0 {name=lMS3S sig_type=std_logic lab=BN3}
N 420 0 460 0 {lab=VSS}
C {devices/lab_pin.sym} 460 0 0 0 {name=lMS3B sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -250 200 0 0 {name=p1 lab=BP0}
C {devices/iopin.sym} -190 200 0 0 {name=p2 lab=BP1}
C {devices/iopin.sym} -130 200 0 0 {name=p3 lab=BP2}
C {devices/iopin.sym} -70 200 0 0 {name=p4 lab=BP3}
C {devices/iopin.sym} -10 200 0 0 {name=p5 lab=BN0}
C {devices/iopin.sym} 50 200 0 0 {name=p6 lab=BN1}
C {devices/iopin.sym} 110 200 0 0 {name=p7 lab=BN2}
C {devices/iopin.sym} 170 200 0 0 {name=p8 lab=BN3}
C {devices/iopin.sym} 230 200 0 0 {name=p9 lab=B0}
C {devices/iopin.sym} 290 200 0 0 {name=p10 lab=B1}
C {devices/iopin.sym} 350 200 0 0 {name=p11 lab=B2}
C {devices/iopin.sym} 410 200 0 0 {name=p12 lab=B3}
C {devices/iopin.sym} 470 200 0 0 {name=p13 lab=VSS}
