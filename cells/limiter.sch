v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shunt limiter: a sensing stack into a resistor drives a common-source stage, whose drain pulls the gate of a PMOS shunt} -160 -320 0 0 0.3 0.3 {}
C {devices/iopin.sym} -160 -200 0 0 {name=p1 lab=vrect}
C {devices/iopin.sym} 480 160 2 0 {name=p2 lab=vss}
N -160 -200 20 -200 {lab=vrect}
N 20 -200 100 -200 {lab=vrect}
N 100 -200 220 -200 {lab=vrect}
N 220 -200 400 -200 {lab=vrect}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -140 0 0 {name=M1
w=1u
l=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {sensing stack, long channel, near zero temperature coefficient at the knee} -460 -180 0 0 0.2 0.2 {}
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
N -20 -50 -20 -20 {lab=sense}
N -20 -20 20 -20 {lab=sense}
N 20 -20 20 0 {lab=sense}
N 20 0 20 20 {lab=sense}
N 20 0 100 0 {lab=sense}
N 100 0 180 0 {lab=sense}
C {devices/lab_wire.sym} 60 0 0 0 {name=l2 sig_type=std_logic lab=sense}
C {sg13g2_pr/rhigh.sym} 20 50 0 0 {name=R1
model=rhigh
w=0.5u
l=448u
m=1
b=0
body=vss
spiceprefix=X}
T {sense resistor, about 0.4 uA of stack current at the 1 uA knee (tt);
448 um puts the knee at 2.20 V with ff, 70 C and worst-case passives} -400 40 0 0 0.2 0.2 {}
N 20 80 20 160 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 -60 0 0 {name=C1
model=cap_cmim
w=12.9u
l=12.9u
m=1
spiceprefix=X}
T {0.25 pF lifts the sense node on the carrier-on edge and damps the loop; without it the 7 dBm
rail overshot to 3.24 V and rang with ss, -20 C and best-case passives (scratch run, schematic)} -20 -300 0 0 0.2 0.2 {}
N 100 -200 100 -90 {lab=vrect}
N 100 -30 100 0 {lab=sense}
C {sg13g2_pr/rhigh.sym} 220 -120 0 0 {name=R2
model=rhigh
w=0.5u
l=896u
m=1
b=0
body=vss
spiceprefix=X}
T {stage load, twice the sense resistor} 240 -150 0 0 0.2 0.2 {}
N 220 -200 220 -150 {lab=vrect}
N 220 -90 220 -60 {lab=drive}
N 220 -60 220 -30 {lab=drive}
N 220 -60 360 -60 {lab=drive}
C {devices/lab_wire.sym} 300 -60 0 0 {name=l3 sig_type=std_logic lab=drive}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M4
w=10u
l=1u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {common-source stage; its threshold, not the shunt's leakage, sets the knee,
and its gain takes the clamp from 1 uA to 1 mA within 0.07 to 0.15 V} 240 20 0 0 0.2 0.2 {}
N 220 0 240 0 {lab=vss}
N 240 0 240 30 {lab=vss}
N 240 30 220 30 {lab=vss}
N 220 30 220 160 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -60 0 0 {name=M3
w=20u
l=0.5u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {shunt, driven rail to rail, so 20 um carries 3 mA} 420 -100 0 0 0.2 0.2 {}
N 400 -200 400 -90 {lab=vrect}
N 400 -60 420 -60 {lab=vrect}
N 420 -60 420 -90 {lab=vrect}
N 420 -90 400 -90 {lab=vrect}
N 400 -30 400 160 {lab=vss}
N 20 160 220 160 {lab=vss}
N 220 160 400 160 {lab=vss}
N 400 160 480 160 {lab=vss}
