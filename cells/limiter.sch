v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shunt limiter: a sensing stack from the rail into a resistor lifts the gate of a wide shunt} -160 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -160 -200 0 0 {name=p1 lab=vrect}
C {devices/iopin.sym} 420 160 2 0 {name=p2 lab=vss}
N -160 -200 20 -200 {lab=vrect}
N 20 -200 180 -200 {lab=vrect}
N 180 -200 320 -200 {lab=vrect}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -140 0 0 {name=M1
w=1u
l=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {sensing stack, long channel, 0.32 V above threshold at the 1 uA knee (tt),
near zero temperature coefficient; 6 um keeps fast_hot leakage at 2.1 V under 1 uA} -460 -180 0 0 0.2 0.2 {}
N 20 -200 20 -170 {lab=vrect}
N 20 -140 40 -140 {lab=vrect}
N 40 -140 40 -170 {lab=vrect}
N 40 -170 20 -170 {lab=vrect}
N -20 -140 -20 -110 {lab=stack}
N -20 -110 20 -110 {lab=stack}
C {devices/lab_wire.sym} 0 -110 0 0 {name=l1 sig_type=std_logic lab=stack}
N 20 -110 20 -80 {lab=stack}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -50 0 0 {name=M2
w=1u
l=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {second stack device in its own well} -460 -60 0 0 0.2 0.2 {}
N 20 -50 40 -50 {lab=stack}
N 40 -50 40 -80 {lab=stack}
N 40 -80 20 -80 {lab=stack}
N -20 -50 -20 -20 {lab=gate}
N -20 -20 20 -20 {lab=gate}
N 20 -20 20 0 {lab=gate}
N 20 0 20 20 {lab=gate}
N 20 0 180 0 {lab=gate}
N 180 0 280 0 {lab=gate}
C {devices/lab_wire.sym} 240 0 0 0 {name=l2 sig_type=std_logic lab=gate}
C {sg13g2_pr/rhigh.sym} 20 50 0 0 {name=R1
model=rhigh
w=0.5u
l=406u
m=1
b=0
body=vss
spiceprefix=X}
T {sets the knee, about 0.5 uA at the shunt threshold} -300 40 0 0 0.2 0.2 {}
N 20 80 20 160 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 180 -60 0 0 {name=C1
model=cap_cmim
w=12.9u
l=12.9u
m=1
spiceprefix=X}
T {0.25 pF lifts the shunt gate on the carrier-on edge; without it the rail
overshot to 3.26 V from zero at 7 dBm (slow_cold, schematic)} 80 -160 0 0 0.2 0.2 {}
N 180 -200 180 -90 {lab=vrect}
N 180 -30 180 0 {lab=gate}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M3
w=500u
l=0.5u
ng=50
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {shunt, wide for a sharp clamp at the 0.3 mA that 7 dBm brings through the match} 360 -60 0 0 0.2 0.2 {}
N 320 -200 320 -30 {lab=vrect}
N 320 0 340 0 {lab=vss}
N 340 0 340 30 {lab=vss}
N 340 30 320 30 {lab=vss}
N 320 30 320 160 {lab=vss}
N 20 160 320 160 {lab=vss}
N 320 160 420 160 {lab=vss}
