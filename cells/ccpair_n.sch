v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ccpair_n: NMOS cross-coupled pair, kit sg13_lv_nmos
MA: drain OUTP, gate OUTN; MB: drain OUTN, gate OUTP; sources S (the tail), body VSS (ptap ring)
16 fingers of 5 um a device, L 0.13 um; MD: the two dummy fingers, every terminal on S} -300 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 0 0 0 {name=MA
l=0.13u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -130 -30 -90 -30 {lab=OUTP}
C {devices/lab_pin.sym} -90 -30 0 0 {name=lMAD sig_type=std_logic lab=OUTP}
N -170 0 -210 0 {lab=OUTN}
C {devices/lab_pin.sym} -210 0 2 0 {name=lMAG sig_type=std_logic lab=OUTN}
N -130 30 -90 30 {lab=S}
C {devices/lab_pin.sym} -90 30 0 0 {name=lMAS sig_type=std_logic lab=S}
N -130 0 -90 0 {lab=VSS}
C {devices/lab_pin.sym} -90 0 0 0 {name=lMAB sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MB
l=0.13u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 -30 160 -30 {lab=OUTN}
C {devices/lab_pin.sym} 160 -30 0 0 {name=lMBD sig_type=std_logic lab=OUTN}
N 80 0 40 0 {lab=OUTP}
C {devices/lab_pin.sym} 40 0 2 0 {name=lMBG sig_type=std_logic lab=OUTP}
N 120 30 160 30 {lab=S}
C {devices/lab_pin.sym} 160 30 0 0 {name=lMBS sig_type=std_logic lab=S}
N 120 0 160 0 {lab=VSS}
C {devices/lab_pin.sym} 160 0 0 0 {name=lMBB sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 0 0 0 {name=MD
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 370 -30 410 -30 {lab=S}
C {devices/lab_pin.sym} 410 -30 0 0 {name=lMDD sig_type=std_logic lab=S}
N 330 0 290 0 {lab=S}
C {devices/lab_pin.sym} 290 0 2 0 {name=lMDG sig_type=std_logic lab=S}
N 370 30 410 30 {lab=S}
C {devices/lab_pin.sym} 410 30 0 0 {name=lMDS sig_type=std_logic lab=S}
N 370 0 410 0 {lab=VSS}
C {devices/lab_pin.sym} 410 0 0 0 {name=lMDB sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -250 200 0 0 {name=p1 lab=OUTP}
C {devices/iopin.sym} -150 200 0 0 {name=p2 lab=OUTN}
C {devices/iopin.sym} -50 200 0 0 {name=p3 lab=S}
C {devices/iopin.sym} 50 200 0 0 {name=p4 lab=VSS}
