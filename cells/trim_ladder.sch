v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim segments, shorted by their switch when the bit is 0} -420 -520 0 0 0.3 0.3 {}
T {fixed string and window taps} -420 260 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -480 0 0 {name=p0 lab=top}
C {devices/iopin.sym} 360 500 0 0 {name=p1 lab=fb}
C {devices/iopin.sym} 360 380 0 0 {name=p2 lab=fb_uv}
C {devices/iopin.sym} 360 620 0 0 {name=p3 lab=fb_ov}
C {devices/iopin.sym} -340 -400 0 0 {name=p4 lab=trim5}
C {devices/iopin.sym} -340 -360 0 0 {name=p5 lab=trim4}
C {devices/iopin.sym} -340 -320 0 0 {name=p6 lab=trim3}
C {devices/iopin.sym} -340 -280 0 0 {name=p7 lab=trim2}
C {devices/iopin.sym} -340 -240 0 0 {name=p8 lab=trim1}
C {devices/iopin.sym} -340 -200 0 0 {name=p9 lab=trim0}
C {devices/iopin.sym} 0 760 0 0 {name=p10 lab=vss}
N 0 -480 0 -430 {lab=top}
N 0 -430 220 -430 {lab=top}
C {sg13g2_pr/rhigh.sym} 0 -400 0 0 {name=RBIT0
model=rhigh
w=0.5u
l=6.7u
m=1
b=0
body=vss
spiceprefix=X}
T {unit segment, 20 kohm} 30 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MBIT0
w=20u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {widths scale with the segments, so each switch is a like share of the segment it shorts} 260 -420 0 0 0.2 0.2 {}
N 180 -400 160 -400 {lab=trim0}
C {devices/lab_pin.sym} 160 -400 0 0 {name=l0 sig_type=std_logic lab=trim0}
N 220 -400 260 -400 {lab=top}
C {devices/lab_pin.sym} 260 -400 2 0 {name=l1 sig_type=std_logic lab=top}
N 0 -370 220 -370 {lab=b0}
N 0 -370 0 -310 {lab=b0}
N 220 -310 0 -310 {lab=b0}
C {sg13g2_pr/rhigh.sym} 0 -280 0 0 {name=RBIT1
model=rhigh
w=0.5u
l=13.51u
m=1
b=0
body=vss
spiceprefix=X}
T {2 units, with the contacts of the unit it replaces} 30 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -280 0 0 {name=MBIT1
w=10u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {half the width for twice the segment} 260 -300 0 0 0.2 0.2 {}
N 180 -280 160 -280 {lab=trim1}
C {devices/lab_pin.sym} 160 -280 0 0 {name=l2 sig_type=std_logic lab=trim1}
N 220 -280 260 -280 {lab=top}
C {devices/lab_pin.sym} 260 -280 2 0 {name=l3 sig_type=std_logic lab=top}
N 0 -250 220 -250 {lab=b1}
N 0 -250 0 -190 {lab=b1}
N 220 -190 0 -190 {lab=b1}
C {sg13g2_pr/rhigh.sym} 0 -160 0 0 {name=RBIT2
model=rhigh
w=0.5u
l=27.125u
m=1
b=0
body=vss
spiceprefix=X}
T {4 units} 30 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=MBIT2
w=5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 180 -160 160 -160 {lab=trim2}
C {devices/lab_pin.sym} 160 -160 0 0 {name=l4 sig_type=std_logic lab=trim2}
N 220 -160 260 -160 {lab=top}
C {devices/lab_pin.sym} 260 -160 2 0 {name=l5 sig_type=std_logic lab=top}
N 0 -130 220 -130 {lab=b2}
N 0 -130 0 -70 {lab=b2}
N 220 -70 0 -70 {lab=b2}
C {sg13g2_pr/rhigh.sym} 0 -40 0 0 {name=RBIT3
model=rhigh
w=0.5u
l=54.36u
m=1
b=0
body=vss
spiceprefix=X}
T {8 units} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -40 0 0 {name=MBIT3
w=3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {wider than the binary share, since the source sits lower} 260 -60 0 0 0.2 0.2 {}
N 180 -40 160 -40 {lab=trim3}
C {devices/lab_pin.sym} 160 -40 0 0 {name=l6 sig_type=std_logic lab=trim3}
N 220 -40 260 -40 {lab=top}
C {devices/lab_pin.sym} 260 -40 2 0 {name=l7 sig_type=std_logic lab=top}
N 0 -10 220 -10 {lab=b3}
N 0 -10 0 50 {lab=b3}
N 220 50 0 50 {lab=b3}
C {sg13g2_pr/rhigh.sym} 0 80 0 0 {name=RBIT4
model=rhigh
w=0.5u
l=108.825u
m=1
b=0
body=vss
spiceprefix=X}
T {16 units} 30 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 80 0 0 {name=MBIT4
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 180 80 160 80 {lab=trim4}
C {devices/lab_pin.sym} 160 80 0 0 {name=l8 sig_type=std_logic lab=trim4}
N 220 80 260 80 {lab=top}
C {devices/lab_pin.sym} 260 80 2 0 {name=l9 sig_type=std_logic lab=top}
N 0 110 220 110 {lab=b4}
N 0 110 0 170 {lab=b4}
N 220 170 0 170 {lab=b4}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=RBIT5
model=rhigh
w=0.5u
l=217.755u
m=1
b=0
body=vss
spiceprefix=X}
T {32 units} 30 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MBIT5
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {source near 0.67 V at code 63, still on at slow cold} 260 180 0 0 0.2 0.2 {}
N 180 200 160 200 {lab=trim5}
C {devices/lab_pin.sym} 160 200 0 0 {name=l10 sig_type=std_logic lab=trim5}
N 220 200 260 200 {lab=top}
C {devices/lab_pin.sym} 260 200 2 0 {name=l11 sig_type=std_logic lab=top}
N 0 230 220 230 {lab=b5}
N 0 230 0 290 {lab=b5}
C {sg13g2_pr/rhigh.sym} 0 320 0 0 {name=RTOP
model=rhigh
w=0.5u
l=646.67u
m=1
b=0
body=vss
spiceprefix=X}
T {95 units: 231 fixed units over 129 below fb put 0.85 V near code 32 for the self-cascode reference near 0.416 V} 30 300 0 0 0.2 0.2 {}
N 0 350 0 380 {lab=fb_uv}
N 0 380 0 410 {lab=fb_uv}
N 0 380 120 380 {lab=fb_uv}
N 120 380 360 380 {lab=fb_uv}
C {sg13g2_pr/rhigh.sym} 0 440 0 0 {name=RUV
model=rhigh
w=0.5u
l=27.125u
m=1
b=0
body=vss
spiceprefix=X}
T {4 units over 129: fb_uv 3.1% above fb, reset 3.0% low at every code} 30 420 0 0 0.2 0.2 {}
N 0 470 0 500 {lab=fb}
N 0 500 0 530 {lab=fb}
N 0 500 120 500 {lab=fb}
N 120 500 240 500 {lab=fb}
N 240 500 360 500 {lab=fb}
N 240 470 240 500 {lab=fb}
C {sg13g2_pr/cap_cmim.sym} 240 440 0 0 {name=CFF
model=cap_cmim
w=19u
l=19u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 240 410 0 0 {name=l15 sig_type=std_logic lab=top}
T {0.54 pF, as much as fb and the window taps carry to vss, so that a fast move of vout reaches the taps at the ladder's ratio} 260 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 560 0 0 {name=ROV
model=rhigh
w=0.5u
l=27.125u
m=1
b=0
body=vss
spiceprefix=X}
T {4 units over 125: fb_ov 3.1% below fb, reset 3.2% high} 30 540 0 0 0.2 0.2 {}
N 0 590 0 620 {lab=fb_ov}
N 0 620 0 650 {lab=fb_ov}
N 0 620 120 620 {lab=fb_ov}
N 120 620 360 620 {lab=fb_ov}
C {sg13g2_pr/rhigh.sym} 0 680 0 0 {name=RBOTTOM
model=rhigh
w=0.5u
l=850.92u
m=1
b=0
body=vss
spiceprefix=X}
T {125 units} 30 660 0 0 0.2 0.2 {}
N 0 710 0 760 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 410 0 0 {name=CW_fb_uv
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 120 440 0 0 {name=l12 sig_type=std_logic lab=vss}
T {tap wire loads} 140 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 120 530 0 0 {name=CW_fb
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 120 560 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 650 0 0 {name=CW_fb_ov
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 120 680 0 0 {name=l14 sig_type=std_logic lab=vss}
