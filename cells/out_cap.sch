v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -160 -100 0 0 {name=p0 lab=vout}
C {devices/iopin.sym} -160 100 0 0 {name=p1 lab=vss}
N -160 -100 -60 -100 {lab=vout}
N -60 -100 200 -100 {lab=vout}
N -160 100 20 100 {lab=vss}
N 20 100 60 100 {lab=vss}
N 60 100 200 100 {lab=vss}
N -60 -100 -60 0 {lab=vout}
N -60 0 -20 0 {lab=vout}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MCAP
w=32u
l=32u
ng=1
m=110
model=sg13_hv_nmos
spiceprefix=X}
T {thick oxide, since lv gates leak 50 pA/um2; 440 pF} -40 40 0 0 0.2 0.2 {}
N 20 -30 60 -30 {lab=vss}
N 60 -30 60 0 {lab=vss}
N 20 0 60 0 {lab=vss}
N 60 0 60 100 {lab=vss}
N 20 30 20 100 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CMIM
model=cap_cmim
w=50u
l=50u
m=44
spiceprefix=X}
T {stacked over the MOS, 165 pF} 230 10 0 0 0.2 0.2 {}
N 200 -100 200 -30 {lab=vout}
N 200 30 200 100 {lab=vss}
