v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica and tail mirror} -160 -420 0 0 0.3 0.3 {}
T {dip detector and push} 360 -420 0 0 0.3 0.3 {}
T {follower} 940 -420 0 0 0.3 0.3 {}
T {release detector and sink} 1200 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p0 lab=vrect}
C {devices/iopin.sym} -200 260 0 0 {name=p1 lab=gate}
C {devices/iopin.sym} 2260 140 0 0 {name=p2 lab=vout}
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
w=30u
l=2u
ng=15
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {15 fingers against the detector's ten: the push's trip, set above the logic's ripple at -4 dBm} 520 -270 0 0 0.2 0.2 {}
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
N 1020 -300 1280 -300 {lab=vrect}
N 1280 -300 1460 -300 {lab=vrect}
N 1460 -300 1560 -300 {lab=vrect}
N 1560 -300 1760 -300 {lab=vrect}
N 1000 260 1200 260 {lab=gate}
N 1200 260 1500 260 {lab=gate}
N 1120 140 1280 140 {lab=vout}
N 1280 140 1560 140 {lab=vout}
N 1560 140 2040 140 {lab=vout}
N 2040 140 2260 140 {lab=vout}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -240 0 0 {name=MPREF
w=8u
l=2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {four fingers carry the reference stack's current} 1040 -335 0 0 0.2 0.2 {}
N 1280 -300 1280 -270 {lab=vrect}
N 1280 -270 1280 -240 {lab=vrect}
N 1240 -240 1220 -240 {lab=reference}
N 1220 -240 1220 -190 {lab=reference}
N 1220 -190 1280 -190 {lab=reference}
N 1280 -210 1280 -190 {lab=reference}
N 1280 -190 1280 -90 {lab=reference}
N 1280 -190 1310 -190 {lab=reference}
N 1310 -190 1380 -190 {lab=reference}
C {devices/lab_wire.sym} 1340 -190 0 0 {name=l30 sig_type=std_logic lab=reference}
C {sg13g2_pr/cap_cpara.sym} 1310 -160 0 0 {name=CW_reference
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 1310 -130 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -60 0 0 {name=MREFTOP
w=80u
l=0.5u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1280 -60 2 0 {name=l32 sig_type=std_logic lab=vss}
N 1280 -30 1280 10 {lab=reference_stack}
C {devices/lab_wire.sym} 1280 -10 0 0 {name=l51 sig_type=std_logic lab=reference_stack}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 40 0 0 {name=MREF
w=80u
l=0.5u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1280 40 2 0 {name=l33 sig_type=std_logic lab=vss}
T {eight follower fingers, stacked twice as the} 1210 160 0 0 0.2 0.2 {}
T {release stack is, so that the two keep their} 1210 175 0 0 0.2 0.2 {}
T {ratio from a 2.1 to a 3.2 V rail} 1210 190 0 0 0.2 0.2 {}
N 1280 70 1280 140 {lab=vout}
N 1200 260 1200 40 {lab=gate}
N 1200 40 1240 40 {lab=gate}
N 1200 40 1200 -60 {lab=gate}
N 1200 -60 1240 -60 {lab=gate}
C {sg13g2_pr/rhigh.sym} 1380 -160 0 0 {name=RSHORT
model=rhigh
w=0.5u
l=700u
m=1
b=0
body=vss
spiceprefix=X}
T {1.9 mohm and 3.75 pf hold the current for about 7 us, long enough} 1400 -410 0 0 0.2 0.2 {}
T {for the ota to lower the gate after a release, down to an idle load} 1400 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 -240 0 0 {name=CSHORT
model=cap_cmim
w=50u
l=50u
m=1
spiceprefix=X}
T {to vrect, so that it powers up with the sink held off} 1300 -345 0 0 0.2 0.2 {}
N 1460 -300 1460 -270 {lab=vrect}
N 1380 -130 1380 -100 {lab=held_short}
N 1380 -100 1460 -100 {lab=held_short}
N 1460 -210 1460 -100 {lab=held_short}
N 1460 -100 1500 -100 {lab=held_short}
N 1500 -100 1500 -240 {lab=held_short}
N 1500 -240 1520 -240 {lab=held_short}
C {devices/lab_wire.sym} 1420 -100 0 0 {name=l34 sig_type=std_logic lab=held_short}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -240 0 0 {name=MPRELEASE
w=10u
l=2u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {five fingers against four: 1.25 of the held current, against 1.0 for the} 1600 -355 0 0 0.2 0.2 {}
T {release stack and 0.5 for the pull-down, so that the drive conducts at rest} 1600 -340 0 0 0.2 0.2 {}
T {and the sink starts about 10 mv into a release (load_step, schematic)} 1600 -325 0 0 0.2 0.2 {}
N 1560 -300 1560 -270 {lab=vrect}
N 1560 -270 1560 -240 {lab=vrect}
N 1560 -210 1560 -150 {lab=release}
N 1560 -150 1560 -90 {lab=release}
N 1560 -150 1620 -150 {lab=release}
N 1620 -150 1900 -150 {lab=release}
C {devices/lab_wire.sym} 1680 -150 0 0 {name=l35 sig_type=std_logic lab=release}
C {sg13g2_pr/cap_cpara.sym} 1620 -120 0 0 {name=CW_release
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -90 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -60 0 0 {name=MSTACKTOP
w=80u
l=0.5u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1560 -60 2 0 {name=l37 sig_type=std_logic lab=vss}
N 1560 -30 1560 10 {lab=stack}
C {devices/lab_wire.sym} 1560 -10 0 0 {name=l52 sig_type=std_logic lab=stack}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 40 0 0 {name=MSTACK
w=80u
l=0.5u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1560 40 2 0 {name=l38 sig_type=std_logic lab=vss}
T {eight follower fingers,} 1580 -20 0 0 0.2 0.2 {}
T {stacked twice: the upper} 1580 -5 0 0 0.2 0.2 {}
T {one holds the lower one's} 1580 10 0 0 0.2 0.2 {}
T {drain, so the trip stays put} 1580 25 0 0 0.2 0.2 {}
N 1560 70 1560 140 {lab=vout}
N 1500 260 1500 40 {lab=gate}
N 1500 40 1520 40 {lab=gate}
N 1500 40 1500 -60 {lab=gate}
N 1500 -60 1520 -60 {lab=gate}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -120 0 0 {name=MPDRIVE
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {passes the excess of the held current into the pull-down,} 1920 -130 0 0 0.2 0.2 {}
T {so that a release needs no swing of release} 1920 -115 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 -120 0 0 {name=l39 sig_type=std_logic lab=vout}
N 1900 -150 1900 -120 {lab=release}
N 1900 -90 1900 10 {lab=sinkgate}
N 1900 10 1900 220 {lab=sinkgate}
N 1840 10 1900 10 {lab=sinkgate}
N 1860 220 1900 220 {lab=sinkgate}
N 1900 220 1980 220 {lab=sinkgate}
N 1980 220 2000 220 {lab=sinkgate}
N 1980 220 1980 250 {lab=sinkgate}
N 1980 250 1980 260 {lab=sinkgate}
N 1920 250 1980 250 {lab=sinkgate}
N 1920 250 1920 290 {lab=sinkgate}
N 1920 290 1940 290 {lab=sinkgate}
N 1860 220 1860 260 {lab=sinkgate}
C {devices/lab_wire.sym} 1900 60 0 0 {name=l40 sig_type=std_logic lab=sinkgate}
C {sg13g2_pr/cap_cpara.sym} 1840 40 0 0 {name=CW_sinkgate
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 1840 70 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -240 0 0 {name=MPBLEED
w=4u
l=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1720 -240 0 0 {name=l42 sig_type=std_logic lab=reference}
N 1760 -300 1760 -270 {lab=vrect}
N 1760 -270 1760 -240 {lab=vrect}
N 1760 -210 1760 240 {lab=bleed}
N 1700 240 1760 240 {lab=bleed}
N 1760 240 1760 260 {lab=bleed}
N 1760 240 1800 240 {lab=bleed}
N 1700 240 1700 290 {lab=bleed}
N 1700 290 1720 290 {lab=bleed}
N 1800 240 1800 290 {lab=bleed}
N 1800 290 1820 290 {lab=bleed}
C {devices/lab_wire.sym} 1760 100 0 0 {name=l53 sig_type=std_logic lab=bleed}
T {two fingers: half the reference current} 1780 -250 0 0 0.2 0.2 {}
T {for the pull-down, so that the sink stays} 1780 -235 0 0 0.2 0.2 {}
T {off at rest at any load} 1780 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 290 0 0 {name=MNBLEED
w=4u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1760 290 2 0 {name=l43 sig_type=std_logic lab=vss}
N 1760 320 1760 350 {lab=vss}
C {devices/lab_pin.sym} 1760 350 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 290 0 0 {name=MNPULL
w=4u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {16 um2 each for matching} 1740 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 290 2 0 {name=l45 sig_type=std_logic lab=vss}
N 1860 320 1860 350 {lab=vss}
C {devices/lab_pin.sym} 1860 350 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 290 0 0 {name=MDIODE
w=0.5u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {1:160 with the sink} 2000 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1980 290 2 0 {name=l47 sig_type=std_logic lab=vss}
N 1980 320 1980 350 {lab=vss}
C {devices/lab_pin.sym} 1980 350 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 220 0 0 {name=MSINK
w=10u
l=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {off at rest; 0.25 ua of excess sinks about 40 ua} 2060 230 0 0 0.2 0.2 {}
N 2040 190 2040 140 {lab=vout}
N 2040 250 2040 280 {lab=vss}
C {devices/lab_pin.sym} 2040 280 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 220 2 0 {name=l50 sig_type=std_logic lab=vss}
