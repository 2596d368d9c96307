v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -120 -60 0 0 {name=p1 lab=vrect}
C {devices/iopin.sym} -120 60 0 0 {name=p2 lab=vss}
N -120 -60 0 -60 {lab=vrect}
N 0 -60 0 -30 {lab=vrect}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=64.5u
l=64.5u
m=16
spiceprefix=X}
T {reservoir, 100 pF as a 4 by 4 array of equal plates} 30 -20 0 0 0.2 0.2 {}
N 0 30 0 60 {lab=vss}
N -120 60 0 60 {lab=vss}
