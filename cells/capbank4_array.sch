v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capbank4_array: the VCO bank's MIM array alone, two halves (P, N), 4 bits, 15 active units a half
kit cap_cmim, c0 = PLUS = top plate (MIM, Vmim, TopMetal1), c1 = MINUS = bottom plate (Metal5)
unit 12 x 12 um (design/capbank4_array.toml); bit k: 2^k units in parallel (m = 2^k)
top plates of a half to TP / TN, bottom plates of bit k to BPk / BNk
dummies: 20 a half, both plates on VSS} -400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 -100 0 0 {name=CP0
model=cap_cmim
w=12e-6
l=12e-6
m=1
spiceprefix=X}
N -300 -130 -300 -160 {lab=TP}
N -300 -70 -300 -40 {lab=BP0}
C {devices/lab_pin.sym} -300 -160 3 0 {name=lCP0t sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} -300 -40 1 0 {name=lCP0b sig_type=std_logic lab=BP0}
C {sg13g2_pr/cap_cmim.sym} -180 -100 0 0 {name=CP1
model=cap_cmim
w=12e-6
l=12e-6
m=2
spiceprefix=X}
N -180 -130 -180 -160 {lab=TP}
N -180 -70 -180 -40 {lab=BP1}
C {devices/lab_pin.sym} -180 -160 3 0 {name=lCP1t sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} -180 -40 1 0 {name=lCP1b sig_type=std_logic lab=BP1}
C {sg13g2_pr/cap_cmim.sym} -60 -100 0 0 {name=CP2
model=cap_cmim
w=12e-6
l=12e-6
m=4
spiceprefix=X}
N -60 -130 -60 -160 {lab=TP}
N -60 -70 -60 -40 {lab=BP2}
C {devices/lab_pin.sym} -60 -160 3 0 {name=lCP2t sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} -60 -40 1 0 {name=lCP2b sig_type=std_logic lab=BP2}
C {sg13g2_pr/cap_cmim.sym} 60 -100 0 0 {name=CP3
model=cap_cmim
w=12e-6
l=12e-6
m=8
spiceprefix=X}
N 60 -130 60 -160 {lab=TP}
N 60 -70 60 -40 {lab=BP3}
C {devices/lab_pin.sym} 60 -160 3 0 {name=lCP3t sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 60 -40 1 0 {name=lCP3b sig_type=std_logic lab=BP3}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=CDP
model=cap_cmim
w=12e-6
l=12e-6
m=20
spiceprefix=X}
N 200 -130 200 -160 {lab=VSS}
N 200 -70 200 -40 {lab=VSS}
C {devices/lab_pin.sym} 200 -160 3 0 {name=lCDPt sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 -40 1 0 {name=lCDPb sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -300 160 0 0 {name=CN0
model=cap_cmim
w=12e-6
l=12e-6
m=1
spiceprefix=X}
N -300 130 -300 100 {lab=TN}
N -300 190 -300 220 {lab=BN0}
C {devices/lab_pin.sym} -300 100 3 0 {name=lCN0t sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} -300 220 1 0 {name=lCN0b sig_type=std_logic lab=BN0}
C {sg13g2_pr/cap_cmim.sym} -180 160 0 0 {name=CN1
model=cap_cmim
w=12e-6
l=12e-6
m=2
spiceprefix=X}
N -180 130 -180 100 {lab=TN}
N -180 190 -180 220 {lab=BN1}
C {devices/lab_pin.sym} -180 100 3 0 {name=lCN1t sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} -180 220 1 0 {name=lCN1b sig_type=std_logic lab=BN1}
C {sg13g2_pr/cap_cmim.sym} -60 160 0 0 {name=CN2
model=cap_cmim
w=12e-6
l=12e-6
m=4
spiceprefix=X}
N -60 130 -60 100 {lab=TN}
N -60 190 -60 220 {lab=BN2}
C {devices/lab_pin.sym} -60 100 3 0 {name=lCN2t sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} -60 220 1 0 {name=lCN2b sig_type=std_logic lab=BN2}
C {sg13g2_pr/cap_cmim.sym} 60 160 0 0 {name=CN3
model=cap_cmim
w=12e-6
l=12e-6
m=8
spiceprefix=X}
N 60 130 60 100 {lab=TN}
N 60 190 60 220 {lab=BN3}
C {devices/lab_pin.sym} 60 100 3 0 {name=lCN3t sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 60 220 1 0 {name=lCN3b sig_type=std_logic lab=BN3}
C {sg13g2_pr/cap_cmim.sym} 200 160 0 0 {name=CDN
model=cap_cmim
w=12e-6
l=12e-6
m=20
spiceprefix=X}
N 200 130 200 100 {lab=VSS}
N 200 190 200 220 {lab=VSS}
C {devices/lab_pin.sym} 200 100 3 0 {name=lCDNt sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 220 1 0 {name=lCDNb sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -400 450 0 0 {name=p1 lab=TP}
C {devices/iopin.sym} -330 450 0 0 {name=p2 lab=TN}
C {devices/iopin.sym} -260 450 0 0 {name=p3 lab=BP0}
C {devices/iopin.sym} -190 450 0 0 {name=p4 lab=BP1}
C {devices/iopin.sym} -120 450 0 0 {name=p5 lab=BP2}
C {devices/iopin.sym} -50 450 0 0 {name=p6 lab=BP3}
C {devices/iopin.sym} 20 450 0 0 {name=p7 lab=BN0}
C {devices/iopin.sym} 90 450 0 0 {name=p8 lab=BN1}
C {devices/iopin.sym} 160 450 0 0 {name=p9 lab=BN2}
C {devices/iopin.sym} 230 450 0 0 {name=p10 lab=BN3}
C {devices/iopin.sym} 300 450 0 0 {name=p11 lab=VSS}
