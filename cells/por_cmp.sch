v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -760 -520 0 0 0.3 0.3 {}
T {low comparator: bad_uv while fb_uv is below vref} -440 -520 0 0 0.3 0.3 {}
T {high comparator: bad_ov while fb_ov is above vref} 0 -520 0 0 0.3 0.3 {}
T {supply guard} 420 -520 0 0 0.3 0.3 {}
T {por_ok = window and ok and guard} 600 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -840 -440 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -840 -20 0 0 {name=p1 lab=vref}
C {devices/iopin.sym} -840 80 0 0 {name=p2 lab=fb_uv}
C {devices/iopin.sym} -840 180 0 0 {name=p3 lab=fb_ov}
C {devices/iopin.sym} -840 -300 0 0 {name=p4 lab=ib_por}
C {devices/iopin.sym} -840 -200 0 0 {name=p5 lab=ok}
C {devices/iopin.sym} 1320 -140 0 0 {name=p6 lab=por_ok}
C {devices/iopin.sym} -840 440 0 0 {name=p7 lab=vss}
N -840 -440 -680 -440 {lab=vdd}
N -680 -440 -560 -440 {lab=vdd}
N -560 -440 -380 -440 {lab=vdd}
N -380 -440 -260 -440 {lab=vdd}
N -260 -440 -80 -440 {lab=vdd}
N -80 -440 60 -440 {lab=vdd}
N 60 -440 180 -440 {lab=vdd}
N 180 -440 360 -440 {lab=vdd}
N 360 -440 480 -440 {lab=vdd}
N 480 -440 660 -440 {lab=vdd}
N 660 -440 900 -440 {lab=vdd}
N 900 -440 1000 -440 {lab=vdd}
N 1000 -440 1100 -440 {lab=vdd}
N 1100 -440 1200 -440 {lab=vdd}
N -840 440 -560 440 {lab=vss}
N -560 440 -320 440 {lab=vss}
N -320 440 -80 440 {lab=vss}
N -80 440 120 440 {lab=vss}
N 120 440 360 440 {lab=vss}
N 360 440 480 440 {lab=vss}
N 480 440 660 440 {lab=vss}
N 660 440 780 440 {lab=vss}
N 780 440 1000 440 {lab=vss}
N 1000 440 1200 440 {lab=vss}
C {devices/lab_wire.sym} -560 300 0 0 {name=w0 sig_type=std_logic lab=bias_n}
C {devices/lab_wire.sym} -380 -300 0 0 {name=w1 sig_type=std_logic lab=uo1m}
C {devices/lab_wire.sym} -260 -200 0 0 {name=w2 sig_type=std_logic lab=uo1}
C {devices/lab_wire.sym} -320 140 0 0 {name=w3 sig_type=std_logic lab=utail}
C {devices/lab_wire.sym} -140 110 0 0 {name=w4 sig_type=std_logic lab=uhys}
C {devices/lab_wire.sym} -80 -100 0 0 {name=w5 sig_type=std_logic lab=bad_uv}
C {devices/lab_wire.sym} 60 -300 0 0 {name=w6 sig_type=std_logic lab=oo1m}
C {devices/lab_wire.sym} 180 -200 0 0 {name=w7 sig_type=std_logic lab=oo1}
C {devices/lab_wire.sym} 120 140 0 0 {name=w8 sig_type=std_logic lab=otail}
C {devices/lab_wire.sym} 300 110 0 0 {name=w9 sig_type=std_logic lab=ohys}
C {devices/lab_wire.sym} 360 -60 0 0 {name=w10 sig_type=std_logic lab=bad_ov}
C {devices/lab_wire.sym} 480 -40 0 0 {name=w11 sig_type=std_logic lab=guard}
C {devices/lab_wire.sym} 660 -330 0 0 {name=w12 sig_type=std_logic lab=window_p}
C {devices/lab_wire.sym} 660 -170 0 0 {name=w13 sig_type=std_logic lab=window}
C {devices/lab_wire.sym} 1000 -300 0 0 {name=w14 sig_type=std_logic lab=all_n}
C {devices/lab_wire.sym} 1000 -170 0 0 {name=w15 sig_type=std_logic lab=nand_1}
C {devices/lab_wire.sym} 1000 -50 0 0 {name=w16 sig_type=std_logic lab=nand_2}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -360 0 0 {name=MPBIAS
w=2u
l=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {diode for the reference's sink} -820 -400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -660 -360 2 0 {name=l1 sig_type=std_logic lab=vdd}
N -680 -360 -660 -360 {lab=vdd}
N -680 -440 -680 -390 {lab=vdd}
N -720 -360 -720 -300 {lab=ib_por}
N -840 -300 -720 -300 {lab=ib_por}
N -720 -300 -680 -300 {lab=ib_por}
N -680 -330 -680 -300 {lab=ib_por}
N -680 -300 -620 -300 {lab=ib_por}
N -620 -300 -620 -360 {lab=ib_por}
N -620 -360 -600 -360 {lab=ib_por}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -360 0 0 {name=MPMIRROR
w=1u
l=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {half of ib_por into the sinks} -540 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -540 -360 2 0 {name=l2 sig_type=std_logic lab=vdd}
N -560 -360 -540 -360 {lab=vdd}
N -560 -440 -560 -390 {lab=vdd}
N -560 -330 -560 300 {lab=bias_n}
N -560 300 -560 330 {lab=bias_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 360 0 0 {name=MNBIAS
w=1u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {unit sink, 1 um fingers} -720 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -540 360 2 0 {name=l3 sig_type=std_logic lab=vss}
N -560 360 -540 360 {lab=vss}
N -560 390 -560 440 {lab=vss}
N -600 360 -600 300 {lab=bias_n}
N -600 300 -560 300 {lab=bias_n}
N -560 300 -360 300 {lab=bias_n}
N -360 300 -120 300 {lab=bias_n}
N -120 300 80 300 {lab=bias_n}
N 80 300 320 300 {lab=bias_n}
N 320 300 440 300 {lab=bias_n}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -360 0 0 {name=MPUD
w=4u
l=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {28 um2, 0.6 mV pair sigma from the kit's Avt} -500 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -360 -360 2 0 {name=l4 sig_type=std_logic lab=vdd}
N -380 -360 -360 -360 {lab=vdd}
N -380 -440 -380 -390 {lab=vdd}
N -420 -360 -420 -300 {lab=uo1m}
N -420 -300 -380 -300 {lab=uo1m}
N -380 -330 -380 -300 {lab=uo1m}
N -380 -300 -380 50 {lab=uo1m}
N -380 -300 -200 -300 {lab=uo1m}
N -200 -300 -200 -360 {lab=uo1m}
N -200 -360 -220 -360 {lab=uo1m}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -360 0 1 {name=MPUM
w=4u
l=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {matched to MPUD} -250 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -360 0 0 {name=l5 sig_type=std_logic lab=vdd}
N -260 -360 -280 -360 {lab=vdd}
N -260 -440 -260 -390 {lab=vdd}
N -260 -330 -260 -200 {lab=uo1}
N -260 -200 -260 20 {lab=uo1}
N -260 20 -260 50 {lab=uo1}
N -840 80 -420 80 {lab=fb_uv}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 80 0 0 {name=MNUP
w=8u
l=7.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {60 um2 each, 0.7 mV pair sigma from the kit's Avt} -560 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -360 80 2 0 {name=l6 sig_type=std_logic lab=vss}
N -380 80 -360 80 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 80 0 1 {name=MNUM
w=8u
l=7.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {matched to MNUP} -250 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 80 0 0 {name=l7 sig_type=std_logic lab=vss}
N -260 80 -280 80 {lab=vss}
N -380 110 -380 140 {lab=utail}
N -380 140 -320 140 {lab=utail}
N -320 140 -260 140 {lab=utail}
N -260 110 -260 140 {lab=utail}
N -320 140 -320 260 {lab=utail}
N -320 260 -320 330 {lab=utail}
N -220 80 -220 200 {lab=vref}
N -220 200 -180 200 {lab=vref}
C {devices/lab_pin.sym} -220 200 0 0 {name=l8 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 80 0 0 {name=MNUS
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {hysteresis switch} -130 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -120 80 2 0 {name=l9 sig_type=std_logic lab=vss}
N -140 80 -120 80 {lab=vss}
N -140 50 -140 20 {lab=uo1}
N -140 20 -260 20 {lab=uo1}
N -140 110 -140 170 {lab=uhys}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 200 0 0 {name=MNUH
w=1u
l=7.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {about 2 mV of hysteresis while bad_uv} -130 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -120 200 2 0 {name=l10 sig_type=std_logic lab=vss}
N -140 200 -120 200 {lab=vss}
N -140 230 -140 260 {lab=utail}
N -140 260 -320 260 {lab=utail}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 360 0 0 {name=MNUTAIL
w=24u
l=5u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {24 units, 157 ns on a 10 mV step} -460 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 360 2 0 {name=l11 sig_type=std_logic lab=vss}
N -320 360 -300 360 {lab=vss}
N -320 390 -320 440 {lab=vss}
N -360 300 -360 360 {lab=bias_n}
N -260 -200 -120 -200 {lab=uo1}
N -120 -200 -120 -360 {lab=uo1}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -360 0 0 {name=MPUO
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {small gate on uo1 for speed} -70 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -60 -360 2 0 {name=l12 sig_type=std_logic lab=vdd}
N -80 -360 -60 -360 {lab=vdd}
N -80 -440 -80 -390 {lab=vdd}
N -80 -330 -80 -100 {lab=bad_uv}
N -80 -100 -80 -20 {lab=bad_uv}
N -80 -20 -80 330 {lab=bad_uv}
N -180 80 -180 -20 {lab=bad_uv}
N -180 -20 -80 -20 {lab=bad_uv}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 360 0 0 {name=MNUO
w=3u
l=5u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {three units, idle while good} -70 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -60 360 2 0 {name=l13 sig_type=std_logic lab=vss}
N -80 360 -60 360 {lab=vss}
N -80 390 -80 440 {lab=vss}
N -120 300 -120 360 {lab=bias_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -360 0 0 {name=MPOD
w=4u
l=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {as MPUD} 0 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 -360 2 0 {name=l14 sig_type=std_logic lab=vdd}
N 60 -360 80 -360 {lab=vdd}
N 60 -440 60 -390 {lab=vdd}
N 20 -360 20 -300 {lab=oo1m}
N 20 -300 60 -300 {lab=oo1m}
N 60 -330 60 -300 {lab=oo1m}
N 60 -300 60 50 {lab=oo1m}
N 60 -300 240 -300 {lab=oo1m}
N 240 -300 240 -360 {lab=oo1m}
N 240 -360 220 -360 {lab=oo1m}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -360 0 1 {name=MPOM
w=4u
l=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {matched to MPOD} 190 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 -360 0 0 {name=l15 sig_type=std_logic lab=vdd}
N 180 -360 160 -360 {lab=vdd}
N 180 -440 180 -390 {lab=vdd}
N 180 -330 180 -200 {lab=oo1}
N 180 -200 180 20 {lab=oo1}
N 180 20 180 50 {lab=oo1}
C {devices/lab_pin.sym} 20 80 0 0 {name=l16 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 80 0 0 {name=MNOP
w=8u
l=7.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {same pair as the low side} -40 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 80 2 0 {name=l17 sig_type=std_logic lab=vss}
N 60 80 80 80 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 1 {name=MNOM
w=8u
l=7.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {matched to MNOP} 190 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 80 0 0 {name=l18 sig_type=std_logic lab=vss}
N 180 80 160 80 {lab=vss}
N 60 110 60 140 {lab=otail}
N 60 140 120 140 {lab=otail}
N 120 140 180 140 {lab=otail}
N 180 110 180 140 {lab=otail}
N 120 140 120 260 {lab=otail}
N 120 260 120 330 {lab=otail}
N 220 80 220 180 {lab=fb_ov}
N 220 180 220 200 {lab=fb_ov}
N 220 200 260 200 {lab=fb_ov}
N -840 180 220 180 {lab=fb_ov}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 80 0 0 {name=MNOS
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {hysteresis switch} 310 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 80 2 0 {name=l19 sig_type=std_logic lab=vss}
N 300 80 320 80 {lab=vss}
N 300 50 300 20 {lab=oo1}
N 300 20 180 20 {lab=oo1}
N 300 110 300 170 {lab=ohys}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 200 0 0 {name=MNOH
w=1u
l=7.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {about 2 mV of hysteresis while bad_ov} 310 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 200 2 0 {name=l20 sig_type=std_logic lab=vss}
N 300 200 320 200 {lab=vss}
N 300 230 300 260 {lab=otail}
N 300 260 120 260 {lab=otail}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 360 0 0 {name=MNOTAIL
w=24u
l=5u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {24 units as the low side: a falling rail lifts the output} -20 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 360 2 0 {name=l21 sig_type=std_logic lab=vss}
N 120 360 140 360 {lab=vss}
N 120 390 120 440 {lab=vss}
N 80 300 80 360 {lab=bias_n}
N 180 -200 320 -200 {lab=oo1}
N 320 -200 320 -360 {lab=oo1}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -360 0 0 {name=MPOO
w=0.5u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {as MPUO} 370 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -360 2 0 {name=l22 sig_type=std_logic lab=vdd}
N 360 -360 380 -360 {lab=vdd}
N 360 -440 360 -390 {lab=vdd}
N 360 -330 360 -60 {lab=bad_ov}
N 360 -60 360 -20 {lab=bad_ov}
N 360 -20 360 330 {lab=bad_ov}
N 260 80 260 -20 {lab=bad_ov}
N 260 -20 360 -20 {lab=bad_ov}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 360 0 0 {name=MNOO
w=3u
l=5u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {three units, idle while good} 370 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 360 2 0 {name=l23 sig_type=std_logic lab=vss}
N 360 360 380 360 {lab=vss}
N 360 390 360 440 {lab=vss}
N 320 300 320 360 {lab=bias_n}
C {devices/lab_pin.sym} 440 -360 0 0 {name=l24 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -360 0 0 {name=MPGUARD
w=1u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {on once vdd is 0.3 V above vref} 490 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -360 2 0 {name=l25 sig_type=std_logic lab=vdd}
N 480 -360 500 -360 {lab=vdd}
N 480 -440 480 -390 {lab=vdd}
N 480 -330 480 -40 {lab=guard}
N 480 -40 480 330 {lab=guard}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 360 0 0 {name=MNGUARD
w=1u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {unit sink sets the guard level} 490 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 360 2 0 {name=l26 sig_type=std_logic lab=vss}
N 480 360 500 360 {lab=vss}
N 480 390 480 440 {lab=vss}
N 440 300 440 360 {lab=bias_n}
N -80 -100 600 -100 {lab=bad_uv}
N 600 -100 600 -120 {lab=bad_uv}
N 600 -120 600 -360 {lab=bad_uv}
N 600 -360 620 -360 {lab=bad_uv}
N 600 -120 620 -120 {lab=bad_uv}
N 360 -60 580 -60 {lab=bad_ov}
N 580 -60 580 -260 {lab=bad_ov}
N 580 -260 620 -260 {lab=bad_ov}
N 580 -60 720 -60 {lab=bad_ov}
N 720 -60 720 -120 {lab=bad_ov}
N 720 -120 740 -120 {lab=bad_ov}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -360 0 0 {name=MPNOR0
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {series pair doubled} 690 -400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 -360 2 0 {name=l27 sig_type=std_logic lab=vdd}
N 660 -360 680 -360 {lab=vdd}
N 660 -440 660 -390 {lab=vdd}
N 660 -330 660 -290 {lab=window_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -260 0 0 {name=MPNOR1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 680 -260 2 0 {name=l28 sig_type=std_logic lab=vdd}
N 660 -260 680 -260 {lab=vdd}
N 660 -230 660 -170 {lab=window}
N 660 -170 660 -150 {lab=window}
N 660 -170 780 -170 {lab=window}
N 780 -170 780 -150 {lab=window}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -120 0 0 {name=MNNOR0
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {minimum logic devices} 650 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 -120 2 0 {name=l29 sig_type=std_logic lab=vss}
N 660 -120 680 -120 {lab=vss}
N 660 -90 660 440 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -120 0 0 {name=MNNOR1
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 800 -120 2 0 {name=l30 sig_type=std_logic lab=vss}
N 780 -120 800 -120 {lab=vss}
N 780 -90 780 440 {lab=vss}
N 780 -170 840 -170 {lab=window}
N 840 -170 840 -200 {lab=window}
N 840 -200 840 -360 {lab=window}
N 840 -360 860 -360 {lab=window}
N 840 -200 960 -200 {lab=window}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -360 0 0 {name=MPNAND0
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {window, ok and guard} 880 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -360 2 0 {name=l31 sig_type=std_logic lab=vdd}
N 900 -360 920 -360 {lab=vdd}
N 900 -440 900 -390 {lab=vdd}
N 900 -330 900 -300 {lab=all_n}
C {devices/lab_pin.sym} 960 -360 0 0 {name=l32 sig_type=std_logic lab=ok}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -360 0 0 {name=MPNAND1
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -360 2 0 {name=l33 sig_type=std_logic lab=vdd}
N 1000 -360 1020 -360 {lab=vdd}
N 1000 -440 1000 -390 {lab=vdd}
N 1000 -330 1000 -300 {lab=all_n}
C {devices/lab_pin.sym} 1060 -360 0 0 {name=l34 sig_type=std_logic lab=guard}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -360 0 0 {name=MPNAND2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -360 2 0 {name=l35 sig_type=std_logic lab=vdd}
N 1100 -360 1120 -360 {lab=vdd}
N 1100 -440 1100 -390 {lab=vdd}
N 1100 -330 1100 -300 {lab=all_n}
N 900 -300 1000 -300 {lab=all_n}
N 1000 -300 1100 -300 {lab=all_n}
N 1000 -300 1000 -230 {lab=all_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -200 0 0 {name=MNNAND0
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {three in series, doubled} 1030 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -200 2 0 {name=l36 sig_type=std_logic lab=vss}
N 1000 -200 1020 -200 {lab=vss}
N 1000 -170 1000 -110 {lab=nand_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -80 0 0 {name=MNNAND1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -80 2 0 {name=l37 sig_type=std_logic lab=vss}
N 1000 -80 1020 -80 {lab=vss}
C {devices/lab_pin.sym} 960 -80 0 0 {name=l38 sig_type=std_logic lab=ok}
N 1000 -50 1000 10 {lab=nand_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 40 0 0 {name=MNNAND2
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 40 2 0 {name=l39 sig_type=std_logic lab=vss}
N 1000 40 1020 40 {lab=vss}
N 1000 70 1000 440 {lab=vss}
N 480 -40 940 -40 {lab=guard}
N 940 -40 940 40 {lab=guard}
N 940 40 960 40 {lab=guard}
N 1100 -300 1140 -300 {lab=all_n}
N 1140 -300 1140 -360 {lab=all_n}
N 1140 -360 1160 -360 {lab=all_n}
N 1140 -300 1140 40 {lab=all_n}
N 1140 40 1160 40 {lab=all_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -360 0 0 {name=MPOUT
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {drives four reset pins} 1210 -400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -360 2 0 {name=l40 sig_type=std_logic lab=vdd}
N 1200 -360 1220 -360 {lab=vdd}
N 1200 -440 1200 -390 {lab=vdd}
N 1200 -330 1200 -140 {lab=por_ok}
N 1200 -140 1200 10 {lab=por_ok}
N 1200 -140 1320 -140 {lab=por_ok}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 40 0 0 {name=MNOUT
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {pulls the reset pins low} 1210 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 40 2 0 {name=l41 sig_type=std_logic lab=vss}
N 1200 40 1220 40 {lab=vss}
N 1200 70 1200 440 {lab=vss}
T {wire loads} 640 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 640 640 0 0 {name=CW_uo1
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 640 610 0 0 {name=l42 sig_type=std_logic lab=uo1}
C {devices/lab_pin.sym} 640 670 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 640 0 0 {name=CW_oo1
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 720 610 0 0 {name=l44 sig_type=std_logic lab=oo1}
C {devices/lab_pin.sym} 720 670 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 640 0 0 {name=CW_bad_uv
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 800 610 0 0 {name=l46 sig_type=std_logic lab=bad_uv}
C {devices/lab_pin.sym} 800 670 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 640 0 0 {name=CW_bad_ov
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 880 610 0 0 {name=l48 sig_type=std_logic lab=bad_ov}
C {devices/lab_pin.sym} 880 670 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 640 0 0 {name=CW_bias_n
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 960 610 0 0 {name=l50 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 960 670 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 640 0 0 {name=CW_ib_por
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 1040 610 0 0 {name=l52 sig_type=std_logic lab=ib_por}
C {devices/lab_pin.sym} 1040 670 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 640 0 0 {name=CW_utail
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 1120 610 0 0 {name=l54 sig_type=std_logic lab=utail}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 780 0 0 {name=CW_otail
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 640 750 0 0 {name=l56 sig_type=std_logic lab=otail}
C {devices/lab_pin.sym} 640 810 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 780 0 0 {name=CW_guard
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 720 750 0 0 {name=l58 sig_type=std_logic lab=guard}
C {devices/lab_pin.sym} 720 810 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 780 0 0 {name=CW_por_ok
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 800 750 0 0 {name=l60 sig_type=std_logic lab=por_ok}
C {devices/lab_pin.sym} 800 810 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 780 0 0 {name=CW_fb_uv
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 880 750 0 0 {name=l62 sig_type=std_logic lab=fb_uv}
C {devices/lab_pin.sym} 880 810 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 780 0 0 {name=CW_fb_ov
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 960 750 0 0 {name=l64 sig_type=std_logic lab=fb_ov}
C {devices/lab_pin.sym} 960 810 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 780 0 0 {name=CW_vref
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 1040 750 0 0 {name=l66 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1040 810 0 0 {name=l67 sig_type=std_logic lab=vss}
