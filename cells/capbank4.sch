v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capbank4: the switched bank, 4 bits, differential
bit k: TP -[2^k cap_cmim 12.26 x 12.26 um]- BPk -[NMOS switch, gate Bk]- BNk -[2^k units]- TN
bias rppd from BPk and BNk to VSS, w 0.5 um, l 158.18 / 2^k um; dummies both plates on VSS} -300 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 -100 0 0 {name=CP0
model=cap_cmim
w=12.26e-6
l=12.26e-6
m=1
spiceprefix=X}
N -300 -130 -300 -160 {lab=TP}
N -300 -70 -300 -40 {lab=BP0}
C {devices/lab_pin.sym} -300 -160 3 0 {name=lCP0t sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} -300 -40 1 0 {name=lCP0b sig_type=std_logic lab=BP0}
C {sg13g2_pr/cap_cmim.sym} -220 -100 0 0 {name=CN0
model=cap_cmim
w=12.26e-6
l=12.26e-6
m=1
spiceprefix=X}
N -220 -130 -220 -160 {lab=TN}
N -220 -70 -220 -40 {lab=BN0}
C {devices/lab_pin.sym} -220 -160 3 0 {name=lCN0t sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} -220 -40 1 0 {name=lCN0b sig_type=std_logic lab=BN0}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 150 0 0 {name=MS0
l=0.13u
w=45u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -280 120 -240 120 {lab=BP0}
C {devices/lab_pin.sym} -240 120 0 0 {name=lMS0D sig_type=std_logic lab=BP0}
N -320 150 -360 150 {lab=B0}
C {devices/lab_pin.sym} -360 150 2 0 {name=lMS0G sig_type=std_logic lab=B0}
N -280 180 -240 180 {lab=BN0}
C {devices/lab_pin.sym} -240 180 0 0 {name=lMS0S sig_type=std_logic lab=BN0}
N -280 150 -240 150 {lab=VSS}
C {devices/lab_pin.sym} -240 150 0 0 {name=lMS0B sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -300 350 0 0 {name=RP0
w=0.5e-6
l=158.18e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N -300 320 -300 290 {lab=BP0}
N -300 380 -300 410 {lab=VSS}
C {devices/lab_pin.sym} -300 290 3 0 {name=lRP0t sig_type=std_logic lab=BP0}
C {devices/lab_pin.sym} -300 410 1 0 {name=lRP0b sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -220 350 0 0 {name=RN0
w=0.5e-6
l=158.18e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N -220 320 -220 290 {lab=BN0}
N -220 380 -220 410 {lab=VSS}
C {devices/lab_pin.sym} -220 290 3 0 {name=lRN0t sig_type=std_logic lab=BN0}
C {devices/lab_pin.sym} -220 410 1 0 {name=lRN0b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -50 -100 0 0 {name=CP1
model=cap_cmim
w=12.26e-6
l=12.26e-6
m=2
spiceprefix=X}
N -50 -130 -50 -160 {lab=TP}
N -50 -70 -50 -40 {lab=BP1}
C {devices/lab_pin.sym} -50 -160 3 0 {name=lCP1t sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} -50 -40 1 0 {name=lCP1b sig_type=std_logic lab=BP1}
C {sg13g2_pr/cap_cmim.sym} 30 -100 0 0 {name=CN1
model=cap_cmim
w=12.26e-6
l=12.26e-6
m=2
spiceprefix=X}
N 30 -130 30 -160 {lab=TN}
N 30 -70 30 -40 {lab=BN1}
C {devices/lab_pin.sym} 30 -160 3 0 {name=lCN1t sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 30 -40 1 0 {name=lCN1b sig_type=std_logic lab=BN1}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 150 0 0 {name=MS1
l=0.13u
w=90u
ng=18
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -30 120 10 120 {lab=BP1}
C {devices/lab_pin.sym} 10 120 0 0 {name=lMS1D sig_type=std_logic lab=BP1}
N -70 150 -110 150 {lab=B1}
C {devices/lab_pin.sym} -110 150 2 0 {name=lMS1G sig_type=std_logic lab=B1}
N -30 180 10 180 {lab=BN1}
C {devices/lab_pin.sym} 10 180 0 0 {name=lMS1S sig_type=std_logic lab=BN1}
N -30 150 10 150 {lab=VSS}
C {devices/lab_pin.sym} 10 150 0 0 {name=lMS1B sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -50 350 0 0 {name=RP1
w=0.5e-6
l=79.09e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N -50 320 -50 290 {lab=BP1}
N -50 380 -50 410 {lab=VSS}
C {devices/lab_pin.sym} -50 290 3 0 {name=lRP1t sig_type=std_logic lab=BP1}
C {devices/lab_pin.sym} -50 410 1 0 {name=lRP1b sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 30 350 0 0 {name=RN1
w=0.5e-6
l=79.09e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 30 320 30 290 {lab=BN1}
N 30 380 30 410 {lab=VSS}
C {devices/lab_pin.sym} 30 290 3 0 {name=lRN1t sig_type=std_logic lab=BN1}
C {devices/lab_pin.sym} 30 410 1 0 {name=lRN1b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=CP2
model=cap_cmim
w=12.26e-6
l=12.26e-6
m=4
spiceprefix=X}
N 200 -130 200 -160 {lab=TP}
N 200 -70 200 -40 {lab=BP2}
C {devices/lab_pin.sym} 200 -160 3 0 {name=lCP2t sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 200 -40 1 0 {name=lCP2b sig_type=std_logic lab=BP2}
C {sg13g2_pr/cap_cmim.sym} 280 -100 0 0 {name=CN2
model=cap_cmim
w=12.26e-6
l=12.26e-6
m=4
spiceprefix=X}
N 280 -130 280 -160 {lab=TN}
N 280 -70 280 -40 {lab=BN2}
C {devices/lab_pin.sym} 280 -160 3 0 {name=lCN2t sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 280 -40 1 0 {name=lCN2b sig_type=std_logic lab=BN2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MS2
l=0.13u
w=180u
ng=36
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 120 260 120 {lab=BP2}
C {devices/lab_pin.sym} 260 120 0 0 {name=lMS2D sig_type=std_logic lab=BP2}
N 180 150 140 150 {lab=B2}
C {devices/lab_pin.sym} 140 150 2 0 {name=lMS2G sig_type=std_logic lab=B2}
N 220 180 260 180 {lab=BN2}
C {devices/lab_pin.sym} 260 180 0 0 {name=lMS2S sig_type=std_logic lab=BN2}
N 220 150 260 150 {lab=VSS}
C {devices/lab_pin.sym} 260 150 0 0 {name=lMS2B sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 350 0 0 {name=RP2
w=0.5e-6
l=39.54e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 200 320 200 290 {lab=BP2}
N 200 380 200 410 {lab=VSS}
C {devices/lab_pin.sym} 200 290 3 0 {name=lRP2t sig_type=std_logic lab=BP2}
C {devices/lab_pin.sym} 200 410 1 0 {name=lRP2b sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 280 350 0 0 {name=RN2
w=0.5e-6
l=39.54e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 280 320 280 290 {lab=BN2}
N 280 380 280 410 {lab=VSS}
C {devices/lab_pin.sym} 280 290 3 0 {name=lRN2t sig_type=std_logic lab=BN2}
C {devices/lab_pin.sym} 280 410 1 0 {name=lRN2b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 450 -100 0 0 {name=CP3
model=cap_cmim
w=12.26e-6
l=12.26e-6
m=8
spiceprefix=X}
N 450 -130 450 -160 {lab=TP}
N 450 -70 450 -40 {lab=BP3}
C {devices/lab_pin.sym} 450 -160 3 0 {name=lCP3t sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 450 -40 1 0 {name=lCP3b sig_type=std_logic lab=BP3}
C {sg13g2_pr/cap_cmim.sym} 530 -100 0 0 {name=CN3
model=cap_cmim
w=12.26e-6
l=12.26e-6
m=8
spiceprefix=X}
N 530 -130 530 -160 {lab=TN}
N 530 -70 530 -40 {lab=BN3}
C {devices/lab_pin.sym} 530 -160 3 0 {name=lCN3t sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 530 -40 1 0 {name=lCN3b sig_type=std_logic lab=BN3}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 150 0 0 {name=MS3
l=0.13u
w=360u
ng=72
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 470 120 510 120 {lab=BP3}
C {devices/lab_pin.sym} 510 120 0 0 {name=lMS3D sig_type=std_logic lab=BP3}
N 430 150 390 150 {lab=B3}
C {devices/lab_pin.sym} 390 150 2 0 {name=lMS3G sig_type=std_logic lab=B3}
N 470 180 510 180 {lab=BN3}
C {devices/lab_pin.sym} 510 180 0 0 {name=lMS3S sig_type=std_logic lab=BN3}
N 470 150 510 150 {lab=VSS}
C {devices/lab_pin.sym} 510 150 0 0 {name=lMS3B sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 450 350 0 0 {name=RP3
w=0.5e-6
l=19.77e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 450 320 450 290 {lab=BP3}
N 450 380 450 410 {lab=VSS}
C {devices/lab_pin.sym} 450 290 3 0 {name=lRP3t sig_type=std_logic lab=BP3}
C {devices/lab_pin.sym} 450 410 1 0 {name=lRP3b sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 530 350 0 0 {name=RN3
w=0.5e-6
l=19.77e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 530 320 530 290 {lab=BN3}
N 530 380 530 410 {lab=VSS}
C {devices/lab_pin.sym} 530 290 3 0 {name=lRN3t sig_type=std_logic lab=BN3}
C {devices/lab_pin.sym} 530 410 1 0 {name=lRN3b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=CDP
model=cap_cmim
w=12.26e-6
l=12.26e-6
m=20
spiceprefix=X}
N 800 -130 800 -160 {lab=VSS}
N 800 -70 800 -40 {lab=VSS}
C {devices/lab_pin.sym} 800 -160 3 0 {name=lCDPt sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -40 1 0 {name=lCDPb sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 880 -100 0 0 {name=CDN
model=cap_cmim
w=12.26e-6
l=12.26e-6
m=20
spiceprefix=X}
N 880 -130 880 -160 {lab=VSS}
N 880 -70 880 -40 {lab=VSS}
C {devices/lab_pin.sym} 880 -160 3 0 {name=lCDNt sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -40 1 0 {name=lCDNb sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -250 400 0 0 {name=p1 lab=TP}
C {devices/iopin.sym} -170 400 0 0 {name=p2 lab=TN}
C {devices/iopin.sym} -90 400 0 0 {name=p3 lab=B0}
C {devices/iopin.sym} -10 400 0 0 {name=p4 lab=B1}
C {devices/iopin.sym} 70 400 0 0 {name=p5 lab=B2}
C {devices/iopin.sym} 150 400 0 0 {name=p6 lab=B3}
C {devices/iopin.sym} 230 400 0 0 {name=p7 lab=VSS}
