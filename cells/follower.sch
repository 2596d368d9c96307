v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica and tail mirror} -160 -420 0 0 0.3 0.3 {}
T {dip detector and push} 360 -420 0 0 0.3 0.3 {}
T {follower} 940 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p0 lab=vrect}
C {devices/iopin.sym} -200 260 0 0 {name=p1 lab=gate}
C {devices/iopin.sym} 1120 140 0 0 {name=p2 lab=vout}
C {devices/iopin.sym} 180 -140 0 0 {name=p3 lab=tail}
C {devices/iopin.sym} -200 360 0 0 {name=p4 lab=vss}
N -200 -300 1020 -300 {lab=vrect}
N -200 260 1000 260 {lab=gate}
N 20 140 500 140 {lab=vout}
N 500 140 820 140 {lab=vout}
N 820 140 900 140 {lab=vout}
N 900 140 1020 140 {lab=vout}
N 1020 140 1120 140 {lab=vout}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=MPMIRROR
w=8u
l=2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {four 2 um fingers, matched to the tail and sense fingers} -220 -270 0 0 0.2 0.2 {}
N 20 -300 20 -270 {lab=vrect}
N 20 -270 20 -240 {lab=vrect}
N -20 -240 -40 -240 {lab=mirror}
N -40 -240 -40 -190 {lab=mirror}
N -40 -190 20 -190 {lab=mirror}
N 20 -210 20 -190 {lab=mirror}
N 20 -190 60 -190 {lab=mirror}
N 60 -190 120 -190 {lab=mirror}
N 120 -190 300 -190 {lab=mirror}
N 20 -190 20 -130 {lab=mirror}
C {sg13g2_pr/cap_cpara.sym} 60 -160 0 0 {name=CW_mirror
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 60 -130 0 0 {name=l0 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -240 0 0 {name=MPTAIL
w=2u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {one finger of four: the ota tail is 1/50 of the follower current} 200 -250 0 0 0.2 0.2 {}
N 180 -300 180 -270 {lab=vrect}
N 180 -270 180 -240 {lab=vrect}
N 120 -190 120 -240 {lab=mirror}
N 120 -240 140 -240 {lab=mirror}
N 180 -210 180 -140 {lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MREPLICA
w=40u
l=0.5u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {four follower fingers: 1/12.5 of its current} 40 -90 0 0 0.2 0.2 {}
N -60 260 -60 -100 {lab=gate}
N -60 -100 -20 -100 {lab=gate}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l1 sig_type=std_logic lab=vss}
N 20 -70 20 140 {lab=vout}
C {sg13g2_pr/rhigh.sym} 300 -140 0 0 {name=RFILTER
model=rhigh
w=0.5u
l=700u
m=1
b=0
body=vss
spiceprefix=X}
T {1.9 mohm and 5.4 pf: the sense current} 320 -170 0 0 0.2 0.2 {}
T {holds its level for about 10 us, longer than a dip} 320 -155 0 0 0.2 0.2 {}
N 300 -190 300 -170 {lab=mirror}
N 300 -110 300 -95 {lab=held}
N 300 -95 300 -80 {lab=held}
N 300 -95 420 -95 {lab=held}
N 420 -95 420 -240 {lab=held}
N 420 -240 460 -240 {lab=held}
C {sg13g2_pr/cap_cmim.sym} 300 -50 0 0 {name=CFILTER
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
T {to vss, so that it powers up with the push held off} 320 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -20 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -240 0 0 {name=MPSENSE
w=26u
l=2u
ng=13
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {13 fingers against the detector's ten: the trip of the push, about 10 mv of dip} 520 -270 0 0 0.2 0.2 {}
N 500 -300 500 -270 {lab=vrect}
N 500 -270 500 -240 {lab=vrect}
N 500 -210 500 -150 {lab=cascode}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -120 0 0 {name=MPCAS
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {small cascode keeps the sense device's capacitance off the push gate} 520 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 -120 0 0 {name=l3 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 500 -120 2 0 {name=l4 sig_type=std_logic lab=vrect}
N 500 -90 500 -40 {lab=sense}
N 500 -40 500 30 {lab=sense}
N 500 -40 560 -40 {lab=sense}
N 560 -40 740 -40 {lab=sense}
N 740 -40 740 -240 {lab=sense}
N 740 -240 780 -240 {lab=sense}
C {sg13g2_pr/cap_cpara.sym} 560 -10 0 0 {name=CW_sense
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 560 20 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 60 0 0 {name=MDETECT
w=100u
l=0.5u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {ten follower fingers: a dip raises its current against the held sense current} 520 70 0 0 0.2 0.2 {}
N 440 260 440 60 {lab=gate}
N 440 60 460 60 {lab=gate}
C {devices/lab_pin.sym} 500 60 2 0 {name=l6 sig_type=std_logic lab=vss}
N 500 90 500 140 {lab=vout}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -240 0 0 {name=MPUSH
w=10u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {off at rest; carries the step while the ota lifts the gate} 840 -250 0 0 0.2 0.2 {}
N 820 -300 820 -270 {lab=vrect}
N 820 -270 820 -240 {lab=vrect}
N 820 -210 820 140 {lab=vout}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 60 0 0 {name=MFOLLOW
w=500u
l=0.5u
ng=50
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {w/l 1000 in 10 um fingers} 1040 70 0 0 0.2 0.2 {}
N 1020 -300 1020 30 {lab=vrect}
N 960 260 960 60 {lab=gate}
N 960 60 980 60 {lab=gate}
C {devices/lab_pin.sym} 1020 60 2 0 {name=l7 sig_type=std_logic lab=vss}
N 1020 90 1020 140 {lab=vout}
C {sg13g2_pr/cap_cpara.sym} 900 170 0 0 {name=CW_vout
model=cparasitic
C=50f
spiceprefix=X}
C {devices/lab_pin.sym} 900 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {output wiring} 920 180 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 90 -190 0 0 {name=l9 sig_type=std_logic lab=mirror}
C {devices/lab_wire.sym} 360 -95 0 0 {name=l10 sig_type=std_logic lab=held}
C {devices/lab_wire.sym} 640 -40 0 0 {name=l11 sig_type=std_logic lab=sense}
C {devices/lab_wire.sym} 500 -180 0 0 {name=l12 sig_type=std_logic lab=cascode}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -240 0 0 {name=MPLEAK
w=0.3u
l=100u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {0.1 ua holds the push off when the replica carries nothing;} 560 -350 0 0 0.2 0.2 {}
T {without it, push on and gate low is a second operating point} 560 -335 0 0 0.2 0.2 {}
N 660 -300 660 -270 {lab=vrect}
N 660 -270 660 -240 {lab=vrect}
C {devices/lab_pin.sym} 620 -240 0 0 {name=l13 sig_type=std_logic lab=vss}
N 660 -210 660 -40 {lab=sense}
