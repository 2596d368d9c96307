v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start part} -360 -480 0 0 0.3 0.3 {}
T {input pair and mirrors, ratio 2} 0 -480 0 0 0.3 0.3 {}
T {output and gate capacitor} 600 -480 0 0 0.3 0.3 {}
T {bounded pre-bias until ok} 1060 -480 0 0 0.3 0.3 {}
T {ok shifted into the vrect domain} 1260 -480 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p0 lab=vrect}
C {devices/iopin.sym} -60 -200 0 0 {name=p1 lab=vref}
C {devices/iopin.sym} 140 -200 0 0 {name=p2 lab=fb}
C {devices/iopin.sym} -280 -250 0 0 {name=p3 lab=ib_ota}
C {devices/iopin.sym} 1200 200 0 0 {name=p4 lab=ok}
C {devices/iopin.sym} -60 -260 0 0 {name=p5 lab=tail}
C {devices/iopin.sym} 1000 -250 0 0 {name=p6 lab=gate}
C {devices/iopin.sym} 1200 120 0 0 {name=p7 lab=vout}
C {devices/iopin.sym} -400 400 0 0 {name=p8 lab=vss}
N -400 -400 1720 -400 {lab=vrect}
N -400 400 1720 400 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -340 0 0 {name=MPSTART
w=2u
l=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {takes the reference's start current} -460 -330 0 0 0.2 0.2 {}
N -280 -400 -280 -370 {lab=vrect}
N -280 -370 -280 -340 {lab=vrect}
N -320 -340 -340 -340 {lab=ib_ota}
N -340 -340 -340 -290 {lab=ib_ota}
N -340 -290 -280 -290 {lab=ib_ota}
N -280 -310 -280 -290 {lab=ib_ota}
N -280 -290 -280 -250 {lab=ib_ota}
N -280 -290 -180 -290 {lab=ib_ota}
N -360 -250 -280 -250 {lab=ib_ota}
C {sg13g2_pr/cap_cpara.sym} -360 -220 0 0 {name=CW_ib_ota
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} -360 -190 0 0 {name=l0 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 -340 0 0 {name=MPSTARTOUT
w=2u
l=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {1:1, so the tail never falls below the start part} -100 -350 0 0 0.2 0.2 {}
N -120 -400 -120 -370 {lab=vrect}
N -120 -370 -120 -340 {lab=vrect}
N -180 -290 -180 -340 {lab=ib_ota}
N -180 -340 -160 -340 {lab=ib_ota}
N -120 -310 -120 -260 {lab=tail}
N -200 -260 -120 -260 {lab=tail}
N -120 -260 -60 -260 {lab=tail}
N -60 -260 20 -260 {lab=tail}
N 20 -260 220 -260 {lab=tail}
N 20 -260 20 -230 {lab=tail}
N 220 -260 220 -230 {lab=tail}
C {sg13g2_pr/cap_cpara.sym} -200 -230 0 0 {name=CW_tail
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} -200 -200 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPINREF
w=30u
l=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {150 um2 a side for a 3-sigma offset under 1%} -10 -150 0 0 0.2 0.2 {}
N -60 -200 -20 -200 {lab=vref}
N 20 -230 20 -200 {lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MPINFB
w=30u
l=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 140 -200 180 -200 {lab=fb}
N 220 -230 220 -200 {lab=tail}
N 20 -170 20 100 {lab=left}
N 20 100 20 200 {lab=left}
N 20 200 20 220 {lab=left}
N 20 100 -80 100 {lab=left}
C {sg13g2_pr/cap_cpara.sym} -80 130 0 0 {name=CW_left
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} -80 160 0 0 {name=l2 sig_type=std_logic lab=vss}
N 220 -170 220 100 {lab=right}
N 220 100 220 200 {lab=right}
N 220 200 220 220 {lab=right}
N 220 100 280 100 {lab=right}
C {sg13g2_pr/cap_cpara.sym} 280 130 0 0 {name=CW_right
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 280 160 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MNLEFT
w=10u
l=15u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {150 um2 units; long for rejection} -200 260 0 0 0.2 0.2 {}
N -20 250 -40 250 {lab=left}
N -40 250 -40 200 {lab=left}
N -40 200 20 200 {lab=left}
N 20 280 20 400 {lab=vss}
N 20 250 20 280 {lab=vss}
N -40 250 -40 330 {lab=left}
N -40 330 560 330 {lab=left}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 250 0 0 {name=MNRIGHT
w=10u
l=15u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 180 250 160 250 {lab=right}
N 160 250 160 200 {lab=right}
N 160 200 220 200 {lab=right}
N 220 280 220 400 {lab=vss}
N 220 250 220 280 {lab=vss}
N 160 250 160 300 {lab=right}
N 160 300 360 300 {lab=right}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 250 0 0 {name=MNTURN
w=10u
l=15u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 360 300 360 250 {lab=right}
N 360 250 380 250 {lab=right}
N 420 280 420 400 {lab=vss}
N 420 250 420 280 {lab=vss}
N 420 150 420 220 {lab=turn}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 120 0 0 {name=MNCASTURN
w=10u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {cascodes on vout match the mirror drains} 440 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 120 0 0 {name=l4 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 420 120 2 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -340 0 0 {name=MPMIRROR
w=40u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {160 um2 units, weak inversion} 440 -330 0 0 0.2 0.2 {}
N 420 -400 420 -370 {lab=vrect}
N 420 -370 420 -340 {lab=vrect}
N 380 -340 360 -340 {lab=pmirror}
N 360 -340 360 -290 {lab=pmirror}
N 360 -290 420 -290 {lab=pmirror}
N 420 -310 420 -290 {lab=pmirror}
N 420 -290 420 0 {lab=pmirror}
N 420 0 420 90 {lab=pmirror}
N 420 0 480 0 {lab=pmirror}
C {sg13g2_pr/cap_cpara.sym} 480 30 0 0 {name=CW_pmirror
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 480 60 0 0 {name=l6 sig_type=std_logic lab=vss}
N 420 -290 540 -290 {lab=pmirror}
N 540 -290 540 -340 {lab=pmirror}
N 540 -340 580 -340 {lab=pmirror}
N 540 -290 700 -290 {lab=pmirror}
N 700 -290 700 -340 {lab=pmirror}
N 700 -340 740 -340 {lab=pmirror}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -340 0 0 {name=MPUP0
w=40u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {two units: under 0.2 v across at 1.9 v of gate} 800 -440 0 0 0.2 0.2 {}
N 620 -400 620 -370 {lab=vrect}
N 620 -370 620 -340 {lab=vrect}
N 620 -310 620 -250 {lab=gate}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -340 0 0 {name=MPUP1
w=40u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 780 -400 780 -370 {lab=vrect}
N 780 -370 780 -340 {lab=vrect}
N 780 -310 780 -250 {lab=gate}
N 620 -250 780 -250 {lab=gate}
N 780 -250 900 -250 {lab=gate}
N 900 -250 960 -250 {lab=gate}
N 960 -250 1000 -250 {lab=gate}
N 1000 -250 1120 -250 {lab=gate}
N 700 90 700 -250 {lab=gate}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 120 0 0 {name=MNCASDOWN
w=10u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 660 120 0 0 {name=l7 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 700 120 2 0 {name=l8 sig_type=std_logic lab=vss}
N 700 150 700 190 {lab=down}
N 620 190 700 190 {lab=down}
N 700 190 780 190 {lab=down}
N 620 190 620 220 {lab=down}
N 780 190 780 220 {lab=down}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=MNDOWN0
w=10u
l=15u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {two units of the left diode} 800 260 0 0 0.2 0.2 {}
N 560 330 560 250 {lab=left}
N 560 250 580 250 {lab=left}
N 560 330 720 330 {lab=left}
N 620 280 620 400 {lab=vss}
N 620 250 620 280 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 250 0 0 {name=MNDOWN1
w=10u
l=15u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 720 330 720 250 {lab=left}
N 720 250 740 250 {lab=left}
N 780 280 780 400 {lab=vss}
N 780 250 780 280 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -180 0 0 {name=CGATE
model=cap_cmim
w=103u
l=103u
m=1
spiceprefix=X}
T {16 pf dominant pole, for 50 degrees from 0 to 50 ua with a start part of 5 to 10 na} 860 -130 0 0 0.2 0.2 {}
N 900 -250 900 -210 {lab=gate}
C {devices/lab_pin.sym} 900 -150 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 -180 0 0 {name=CW_gate
model=cparasitic
C=20f
spiceprefix=X}
N 960 -250 960 -210 {lab=gate}
C {devices/lab_pin.sym} 960 -150 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1120 -365 0 0 {name=RPRE
model=rhigh
w=0.5u
l=91u
m=1
b=0
body=vss
spiceprefix=X}
T {about 300 kohm: 1.25 ua at a 2.1 v rail when slow and cold, so that the output before ok clears the headroom replica} 1140 -395 0 0 0.2 0.2 {}
N 1120 -400 1120 -395 {lab=vrect}
N 1120 -335 1120 -330 {lab=pre}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=MPPRE
w=2u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {pre-bias switch} 1140 -310 0 0 0.2 0.2 {}
N 1120 -330 1120 -300 {lab=pre}
N 1120 -270 1120 -250 {lab=gate}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l11 sig_type=std_logic lab=hold}
N 1120 -330 1200 -330 {lab=pre}
N 1200 -330 1200 -200 {lab=pre}
N 1200 -200 1120 -200 {lab=pre}
N 1120 -200 1120 -180 {lab=pre}
C {devices/lab_wire.sym} 1200 -260 0 0 {name=l27 sig_type=std_logic lab=pre}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -150 0 0 {name=MPCLAMP
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {clamp switch on the resistor's end, so that it turns off after the pre-bias switch} 1220 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l12 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1120 -150 2 0 {name=l13 sig_type=std_logic lab=pre}
N 1120 -120 1120 -60 {lab=replica}
N 1120 -60 1120 -30 {lab=replica}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=MNREPLICA
w=50u
l=0.5u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {five follower fingers: the gate stops a follower drop above the diode} 1140 10 0 0 0.2 0.2 {}
N 1080 0 1060 0 {lab=replica}
N 1060 0 1060 -60 {lab=replica}
N 1060 -60 1120 -60 {lab=replica}
C {devices/lab_pin.sym} 1120 0 2 0 {name=l14 sig_type=std_logic lab=vss}
N 1120 30 1120 60 {lab=diode}
N 1120 60 1120 90 {lab=diode}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 120 0 0 {name=MNDIODE
w=4u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {one diode sets the output before ok: high enough for the reference and the shifter, under about 1 v} 1140 160 0 0 0.2 0.2 {}
N 1080 120 1060 120 {lab=diode}
N 1060 120 1060 60 {lab=diode}
N 1060 60 1120 60 {lab=diode}
N 1120 120 1120 150 {lab=vss}
N 1120 150 1120 400 {lab=vss}
N 1200 120 1320 120 {lab=vout}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 150 0 0 {name=MPINV
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {ok inverted at the vout level} 1340 100 0 0 0.2 0.2 {}
N 1320 120 1320 150 {lab=vout}
N 1320 180 1320 200 {lab=okb}
N 1320 200 1320 220 {lab=okb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 250 0 0 {name=MNINV
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1320 280 1320 400 {lab=vss}
N 1320 250 1320 280 {lab=vss}
N 1280 150 1260 150 {lab=ok}
N 1260 150 1260 200 {lab=ok}
N 1260 200 1260 250 {lab=ok}
N 1260 250 1280 250 {lab=ok}
N 1200 200 1260 200 {lab=ok}
N 1260 250 1260 340 {lab=ok}
N 1260 340 1660 340 {lab=ok}
N 1320 200 1460 200 {lab=okb}
N 1460 200 1460 250 {lab=okb}
N 1460 250 1480 250 {lab=okb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 250 0 0 {name=MNSHIFT0
w=20u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {wide against weak loads: flips with ok near 0.65 v when slow and cold} 1540 300 0 0 0.2 0.2 {}
N 1520 280 1520 400 {lab=vss}
N 1520 250 1520 280 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 250 0 0 {name=MNSHIFT1
w=20u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1660 340 1660 250 {lab=ok}
N 1660 250 1680 250 {lab=ok}
N 1720 280 1720 400 {lab=vss}
N 1720 250 1720 280 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -340 0 0 {name=MPSHIFT0
w=0.3u
l=40u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {weak cross-coupled pair} 1540 -440 0 0 0.2 0.2 {}
N 1520 -400 1520 -370 {lab=vrect}
N 1520 -370 1520 -340 {lab=vrect}
N 1520 -310 1520 -280 {lab=hold}
N 1520 -280 1520 0 {lab=hold}
N 1520 0 1520 220 {lab=hold}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -340 0 0 {name=MPSHIFT1
w=0.3u
l=40u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1720 -400 1720 -370 {lab=vrect}
N 1720 -370 1720 -340 {lab=vrect}
N 1720 -310 1720 -240 {lab=release}
N 1720 -240 1720 -70 {lab=release}
N 1720 -70 1720 220 {lab=release}
N 1520 -280 1660 -280 {lab=hold}
N 1660 -280 1660 -340 {lab=hold}
N 1660 -340 1680 -340 {lab=hold}
N 1720 -240 1460 -240 {lab=release}
N 1460 -240 1460 -340 {lab=release}
N 1460 -340 1480 -340 {lab=release}
N 1520 0 1580 0 {lab=hold}
N 1580 0 1580 30 {lab=hold}
C {sg13g2_pr/cap_cmim.sym} 1580 60 0 0 {name=CHOLD
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
T {powers up with the pre-bias on} 1600 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 90 0 0 {name=l15 sig_type=std_logic lab=vss}
N 1720 -70 1780 -70 {lab=release}
C {sg13g2_pr/cap_cmim.sym} 1780 -100 0 0 {name=CRELEASE
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1780 -130 0 0 {name=l16 sig_type=std_logic lab=vrect}
C {devices/lab_wire.sym} 1560 0 0 0 {name=l17 sig_type=std_logic lab=hold}
C {devices/lab_wire.sym} 1720 -150 0 0 {name=l18 sig_type=std_logic lab=release}
C {devices/lab_wire.sym} 20 50 0 0 {name=l19 sig_type=std_logic lab=left}
C {devices/lab_wire.sym} 220 50 0 0 {name=l20 sig_type=std_logic lab=right}
C {devices/lab_wire.sym} 420 -100 0 0 {name=l21 sig_type=std_logic lab=pmirror}
C {devices/lab_wire.sym} 1120 -90 0 0 {name=l22 sig_type=std_logic lab=replica}
C {devices/lab_wire.sym} 1120 45 0 0 {name=l23 sig_type=std_logic lab=diode}
C {devices/lab_wire.sym} 1320 190 0 0 {name=l24 sig_type=std_logic lab=okb}
C {devices/lab_wire.sym} 420 190 0 0 {name=l25 sig_type=std_logic lab=turn}
C {devices/lab_wire.sym} 660 190 0 0 {name=l26 sig_type=std_logic lab=down}
