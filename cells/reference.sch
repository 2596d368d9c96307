v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current mirror, one unit of about 20 nA a branch} -40 -560 0 0 0.3 0.3 {}
T {current set by vref on a long lv stack} -40 -480 0 0 0.3 0.3 {}
T {vref: hv over lv threshold difference on top of an hv ptat step} 760 -560 0 0 0.3 0.3 {}
T {start-up} 1160 -560 0 0 0.3 0.3 {}
T {sinks, drains under hv cascodes gated by vdd} 1560 -560 0 0 0.3 0.3 {}
T {headroom replica} 3060 -560 0 0 0.3 0.3 {}
T {window of vref around a slow copy} 3460 -560 0 0 0.3 0.3 {}
T {ok} 4760 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p1 lab=vref}
C {devices/iopin.sym} -400 -320 0 0 {name=p2 lab=ib_ota}
C {devices/iopin.sym} -400 -280 0 0 {name=p3 lab=ib_por}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=ok}
C {devices/iopin.sym} -400 -200 0 0 {name=p5 lab=vss}
N -20 -400 -20 -370 {lab=p}
N -20 -370 20 -370 {lab=p}
N 20 -370 20 -300 {lab=p}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP0A
w=2u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {four units for the current-setting stack, so that stack needs only ten segments} 40 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -400 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=p}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -400 0 0 {name=MP0B
w=2u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 180 -430 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -400 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 -400 0 0 {name=l6 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 180 -370 0 0 {name=l7 sig_type=std_logic lab=p}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -400 0 0 {name=MP0C
w=2u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 340 -430 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -400 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -400 0 0 {name=l10 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 340 -370 0 0 {name=l11 sig_type=std_logic lab=p}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -400 0 0 {name=MP0D
w=2u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 500 -430 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -400 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l14 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 500 -370 0 0 {name=l15 sig_type=std_logic lab=p}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -270 0 0 {name=MD1
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {ten 1/10 segments: a 10 um channel is the longest the kit draws, 1 um wide holds the corner spread of the current to about 2} 40 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -270 0 0 {name=l16 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l17 sig_type=std_logic lab=vss}
N 20 -240 20 -220 {lab=d1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -190 0 0 {name=MD2
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -20 -190 0 0 {name=l18 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 -190 2 0 {name=l19 sig_type=std_logic lab=vss}
N 20 -160 20 -140 {lab=d2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -110 0 0 {name=MD3
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -20 -110 0 0 {name=l20 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 -110 2 0 {name=l21 sig_type=std_logic lab=vss}
N 20 -80 20 -60 {lab=d3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -30 0 0 {name=MD4
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -20 -30 0 0 {name=l22 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l23 sig_type=std_logic lab=vss}
N 20 0 20 20 {lab=d4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MD5
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -20 50 0 0 {name=l24 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 50 2 0 {name=l25 sig_type=std_logic lab=vss}
N 20 80 20 100 {lab=d5}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 130 0 0 {name=MD6
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -20 130 0 0 {name=l26 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 130 2 0 {name=l27 sig_type=std_logic lab=vss}
N 20 160 20 180 {lab=d6}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 210 0 0 {name=MD7
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -20 210 0 0 {name=l28 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 210 2 0 {name=l29 sig_type=std_logic lab=vss}
N 20 240 20 260 {lab=d7}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 290 0 0 {name=MD8
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -20 290 0 0 {name=l30 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 290 2 0 {name=l31 sig_type=std_logic lab=vss}
N 20 320 20 340 {lab=d8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 370 0 0 {name=MD9
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -20 370 0 0 {name=l32 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 370 2 0 {name=l33 sig_type=std_logic lab=vss}
N 20 400 20 420 {lab=d9}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MD10
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -20 450 0 0 {name=l34 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 450 2 0 {name=l35 sig_type=std_logic lab=vss}
N 20 480 20 520 {lab=vss}
C {devices/lab_pin.sym} 20 520 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -400 0 0 {name=MP1
w=2u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 660 -430 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -400 2 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l39 sig_type=std_logic lab=p}
N 660 -370 820 -370 {lab=c}
N 820 -370 820 -230 {lab=c}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MP2
w=2u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -400 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l42 sig_type=std_logic lab=p}
N 920 -370 1020 -370 {lab=g}
N 1020 -370 1020 -230 {lab=g}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=MP3
w=2u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {injects a second unit into vref, so MB runs at twice the current of MT} 1040 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -430 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -400 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l45 sig_type=std_logic lab=p}
N 1120 -370 1120 -150 {lab=vref}
N 1120 -150 1020 -150 {lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=MC
w=28u
l=1u
ng=28
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {28 fingers of 1/1 against MA carrying four times its current: the ptat step that cancels the remaining slope} 600 -260 0 0 0.2 0.2 {}
N 780 -200 780 -230 {lab=c}
N 780 -230 820 -230 {lab=c}
C {devices/lab_pin.sym} 820 -200 2 0 {name=l46 sig_type=std_logic lab=vss}
N 820 -170 820 -150 {lab=m}
N 820 -150 820 -130 {lab=m}
N 820 -150 880 -150 {lab=m}
C {devices/lab_pin.sym} 880 -150 2 0 {name=l47 sig_type=std_logic lab=m}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MA
w=3u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {12 um2 for matching} 600 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l48 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 820 -100 2 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MT
w=2u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {lv, 10 um2 at about 100 nA a square, where its slope holds over the corners} 1060 -230 0 0 0.2 0.2 {}
N 980 -200 980 -230 {lab=g}
N 980 -230 1020 -230 {lab=g}
C {devices/lab_pin.sym} 1020 -200 2 0 {name=l51 sig_type=std_logic lab=vss}
N 1020 -170 1020 -150 {lab=vref}
N 1020 -150 1020 -130 {lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=MB
w=10u
l=1u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {hv, ten 1/1 fingers: lowest extrapolated threshold of the hv shapes} 1060 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l52 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1020 -100 2 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l54 sig_type=std_logic lab=m}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MPW
w=0.2u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {with MK an lv inverter on vref: start stays high until vref passes about 0.3 V} 1240 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -400 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l57 sig_type=std_logic lab=vref}
N 1220 -370 1220 -350 {lab=start}
N 1220 -350 1220 -330 {lab=start}
N 1220 -350 1380 -350 {lab=start}
N 1380 -350 1380 -300 {lab=start}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MK
w=0.15u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l58 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1220 -300 2 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -300 0 0 {name=MS
w=1u
l=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {kick on the mirror; hv and 1/5 so it leaks nothing once off and does not overdrive the core} 1440 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l61 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1420 -300 2 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -350 0 0 {name=l64 sig_type=std_logic lab=start}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MP4
w=2u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -400 2 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l67 sig_type=std_logic lab=p}
N 1620 -370 1620 -30 {lab=n}
N 1580 0 1580 -30 {lab=n}
N 1580 -30 1620 -30 {lab=n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MN0A
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {three 20 um2 units share one branch: a unit sinks near 6.5 nA} 1560 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 0 0 0 {name=MN0B
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1780 -30 0 0 {name=l70 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l71 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1780 0 2 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 30 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=MN0C
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l74 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l75 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1940 0 2 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -100 0 0 {name=MOC
w=1u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {hv cascode: ib_ota reaches up to 3.2 V} 2120 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 -130 0 0 {name=l78 sig_type=std_logic lab=ib_ota}
C {devices/lab_pin.sym} 2060 -100 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 -100 2 0 {name=l80 sig_type=std_logic lab=vss}
N 2100 -70 2100 -30 {lab=ota_s}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 0 0 0 {name=MO
w=2.5u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {1.25 units: 8 nA typical, 5 to 10.5 nA over the corners} 2120 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l81 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2100 0 2 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -100 0 0 {name=MPOC
w=1u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2420 -130 0 0 {name=l84 sig_type=std_logic lab=ib_por}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 -100 2 0 {name=l86 sig_type=std_logic lab=vss}
N 2420 -70 2420 -50 {lab=por_s}
N 2420 -50 2420 -30 {lab=por_s}
N 2420 -50 2580 -50 {lab=por_s}
N 2580 -50 2740 -50 {lab=por_s}
N 2740 -50 2900 -50 {lab=por_s}
N 2900 -50 3040 -50 {lab=por_s}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MPA
w=2.2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {five units of 1.1: 36 nA typical for the reset comparator, as before} 2440 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l87 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2420 0 2 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l89 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 0 0 0 {name=MPB
w=2.2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2580 -50 2580 -30 {lab=por_s}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l90 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2580 0 2 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 30 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 0 0 0 {name=MPC
w=2.2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2740 -50 2740 -30 {lab=por_s}
C {devices/lab_pin.sym} 2700 0 0 0 {name=l93 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2740 0 2 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2740 30 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 0 0 0 {name=MPD
w=2.2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2900 -50 2900 -30 {lab=por_s}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l96 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2900 0 2 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2900 30 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 0 0 0 {name=MPE
w=2.2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 3040 -50 3040 -30 {lab=por_s}
C {devices/lab_pin.sym} 3000 0 0 0 {name=l99 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 3040 0 2 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3040 30 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -400 0 0 {name=MP5
w=2u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3220 -430 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 -400 2 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l104 sig_type=std_logic lab=p}
N 3220 -370 3220 -250 {lab=h}
N 3220 -250 3220 -130 {lab=h}
N 3180 -100 3180 -130 {lab=h}
N 3180 -130 3220 -130 {lab=h}
N 3220 -250 3360 -250 {lab=h}
C {devices/lab_pin.sym} 3360 -250 2 0 {name=l105 sig_type=std_logic lab=h}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -100 0 0 {name=MR1
w=1u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {two 1/10 in series need about 0.1 V more than the core's g} 3240 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 -100 2 0 {name=l106 sig_type=std_logic lab=vss}
N 3220 -70 3220 -50 {lab=r1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -20 0 0 {name=MR2
w=1u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3180 -20 0 0 {name=l107 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 3220 -20 2 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 10 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -400 0 0 {name=MP6
w=1.8u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {0.9 unit: okx falls only while the replica carries 90% of a unit} 3440 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3420 -430 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 -400 2 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3380 -400 0 0 {name=l112 sig_type=std_logic lab=p}
N 3420 -370 3420 -250 {lab=okx}
N 3420 -250 3420 -130 {lab=okx}
C {devices/lab_pin.sym} 3420 -250 2 0 {name=l113 sig_type=std_logic lab=okx}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -100 0 0 {name=MRT1
w=1u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3380 -100 0 0 {name=l114 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 3420 -100 2 0 {name=l115 sig_type=std_logic lab=vss}
N 3420 -70 3420 -50 {lab=r2}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -20 0 0 {name=MRT2
w=1u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3380 -20 0 0 {name=l116 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 3420 -20 2 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 10 0 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 -330 0 0 {name=l119 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -300 0 0 {name=MRS1
w=2u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {four copies of MT at the same gate drive: about 5 Mohm, which tracks MT's current} 3640 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l120 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 3620 -300 2 0 {name=l121 sig_type=std_logic lab=vss}
N 3620 -270 3620 -250 {lab=s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -220 0 0 {name=MRS2
w=2u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3580 -220 0 0 {name=l122 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 3620 -220 2 0 {name=l123 sig_type=std_logic lab=vss}
N 3620 -190 3620 -170 {lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -140 0 0 {name=MRS3
w=2u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3580 -140 0 0 {name=l124 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 3620 -140 2 0 {name=l125 sig_type=std_logic lab=vss}
N 3620 -110 3620 -90 {lab=s3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -60 0 0 {name=MRS4
w=2u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3580 -60 0 0 {name=l126 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 3620 -60 2 0 {name=l127 sig_type=std_logic lab=vss}
N 3620 -30 3620 10 {lab=slow}
N 3620 10 3760 10 {lab=slow}
N 3760 10 3760 30 {lab=slow}
C {sg13g2_pr/cap_cmim.sym} 3760 60 0 0 {name=CS
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
T {1.9 pF: the slow copy lags vref by about 10 us} 3790 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3760 90 0 0 {name=l128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3760 10 2 0 {name=l129 sig_type=std_logic lab=slow}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 -400 0 0 {name=MPL
w=2u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3980 -430 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3980 -400 2 0 {name=l131 sig_type=std_logic lab=vdd}
N 3940 -400 3940 -370 {lab=dl}
N 3940 -370 3980 -370 {lab=dl}
N 3980 -370 3980 -130 {lab=dl}
N 3940 -370 3940 -340 {lab=dl}
N 3940 -340 4160 -340 {lab=dl}
N 4160 -340 4160 -400 {lab=dl}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 -400 0 0 {name=MPLC
w=3u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {1.5 times each side, against one unit: the window spans n Ut ln 2, about 5% of vref} 4140 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4200 -430 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4200 -400 2 0 {name=l133 sig_type=std_logic lab=vdd}
N 4200 -370 4200 -250 {lab=wl}
N 4200 -250 4200 -130 {lab=wl}
C {devices/lab_pin.sym} 4200 -250 2 0 {name=l134 sig_type=std_logic lab=wl}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 -100 0 0 {name=ML
w=4u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {20 um2 pair} 3860 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3940 -100 0 0 {name=l135 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3980 -100 2 0 {name=l136 sig_type=std_logic lab=vss}
N 3980 -70 3980 -50 {lab=tail}
N 3980 -50 4080 -50 {lab=tail}
N 4080 -50 4080 -70 {lab=tail}
N 3980 -50 3980 -30 {lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 4060 -100 0 0 {name=MRR
w=4u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 4040 -100 0 0 {name=l137 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 4080 -100 2 0 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4080 -130 2 0 {name=l139 sig_type=std_logic lab=dr}
C {sg13g2_pr/sg13_hv_nmos.sym} 3960 0 0 0 {name=MWA
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {tail of two units} 3860 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3940 0 0 0 {name=l140 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 3980 0 2 0 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3980 30 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 40 0 0 {name=MWB
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 4120 10 2 0 {name=l143 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3980 -50 0 0 {name=l144 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 4080 40 0 0 {name=l145 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 4120 40 2 0 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4120 70 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -400 0 0 {name=MPR
w=2u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 4420 -430 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4420 -400 2 0 {name=l149 sig_type=std_logic lab=vdd}
N 4380 -400 4380 -370 {lab=dr}
N 4380 -370 4420 -370 {lab=dr}
N 4380 -370 4380 -340 {lab=dr}
N 4380 -340 4580 -340 {lab=dr}
N 4580 -340 4580 -400 {lab=dr}
C {devices/lab_pin.sym} 4420 -370 2 0 {name=l150 sig_type=std_logic lab=dr}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -400 0 0 {name=MPRC
w=3u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 4620 -430 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4620 -400 2 0 {name=l152 sig_type=std_logic lab=vdd}
N 4620 -370 4620 -250 {lab=wr}
N 4620 -250 4620 -130 {lab=wr}
C {devices/lab_pin.sym} 4620 -250 2 0 {name=l153 sig_type=std_logic lab=wr}
C {sg13g2_pr/sg13_hv_nmos.sym} 4180 -100 0 0 {name=MNL
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 4160 -100 0 0 {name=l154 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 4200 -100 2 0 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4200 -70 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 -100 0 0 {name=MNR
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 4580 -100 0 0 {name=l157 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 4620 -100 2 0 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4620 -70 0 0 {name=l159 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -400 0 0 {name=MNA1
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {wbad: vref out of the window on either side} 4840 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4820 -430 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4820 -400 2 0 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4780 -400 0 0 {name=l162 sig_type=std_logic lab=wl}
N 4820 -370 4820 -340 {lab=wbad}
N 4820 -340 4820 -250 {lab=wbad}
N 4820 -250 4820 -130 {lab=wbad}
N 4820 -340 4960 -340 {lab=wbad}
N 4960 -340 4960 -370 {lab=wbad}
C {devices/lab_pin.sym} 4820 -250 2 0 {name=l163 sig_type=std_logic lab=wbad}
C {sg13g2_pr/sg13_lv_pmos.sym} 4940 -400 0 0 {name=MNA2
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 4960 -430 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4960 -400 2 0 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4920 -400 0 0 {name=l166 sig_type=std_logic lab=wr}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -100 0 0 {name=MNA3
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 4780 -100 0 0 {name=l167 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 4820 -100 2 0 {name=l168 sig_type=std_logic lab=vss}
N 4820 -70 4820 -50 {lab=na}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -20 0 0 {name=MNA4
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 4780 -20 0 0 {name=l169 sig_type=std_logic lab=wr}
C {devices/lab_pin.sym} 4820 -20 2 0 {name=l170 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4820 10 0 0 {name=l171 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -400 0 0 {name=MNO1
w=1u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {ok: no headroom fault, start-up off and vref in its window} 5240 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5220 -430 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5220 -400 2 0 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5180 -400 0 0 {name=l174 sig_type=std_logic lab=okx}
N 5220 -370 5220 -350 {lab=o1}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -320 0 0 {name=MNO2
w=1u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 5220 -320 2 0 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5180 -320 0 0 {name=l176 sig_type=std_logic lab=start}
N 5220 -290 5220 -270 {lab=o2}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -240 0 0 {name=MNO3
w=1u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 5220 -240 2 0 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5180 -240 0 0 {name=l178 sig_type=std_logic lab=wbad}
N 5220 -210 5220 -160 {lab=ok}
N 5220 -160 5220 -130 {lab=ok}
N 5220 -160 5380 -160 {lab=ok}
N 5380 -160 5540 -160 {lab=ok}
N 5540 -160 5660 -160 {lab=ok}
N 5380 -160 5380 -130 {lab=ok}
N 5540 -160 5540 -130 {lab=ok}
C {devices/lab_pin.sym} 5660 -160 2 0 {name=l179 sig_type=std_logic lab=ok}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -100 0 0 {name=MNO4
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 5180 -100 0 0 {name=l180 sig_type=std_logic lab=okx}
C {devices/lab_pin.sym} 5220 -100 2 0 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5220 -70 0 0 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5360 -100 0 0 {name=MNO5
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 5340 -100 0 0 {name=l183 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 5380 -100 2 0 {name=l184 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5380 -70 0 0 {name=l185 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 -100 0 0 {name=MNO6
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 5500 -100 0 0 {name=l186 sig_type=std_logic lab=wbad}
C {devices/lab_pin.sym} 5540 -100 2 0 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5540 -70 0 0 {name=l188 sig_type=std_logic lab=vss}
T {wire loads} 5760 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 5800 -380 0 0 {name=CW_p
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 5800 -410 0 0 {name=l189 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 5800 -350 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5900 -380 0 0 {name=CW_vref
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 5900 -410 0 0 {name=l191 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 5900 -350 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6000 -380 0 0 {name=CW_c
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 6000 -410 0 0 {name=l193 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 6000 -350 0 0 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6100 -380 0 0 {name=CW_g
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 6100 -410 0 0 {name=l195 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 6100 -350 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5800 -240 0 0 {name=CW_m
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 5800 -270 0 0 {name=l197 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 5800 -210 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5900 -240 0 0 {name=CW_n
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 5900 -270 0 0 {name=l199 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 5900 -210 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6000 -240 0 0 {name=CW_start
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 6000 -270 0 0 {name=l201 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 6000 -210 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6100 -240 0 0 {name=CW_okx
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 6100 -270 0 0 {name=l203 sig_type=std_logic lab=okx}
C {devices/lab_pin.sym} 6100 -210 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6200 -240 0 0 {name=CW_h
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 6200 -270 0 0 {name=l205 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 6200 -210 0 0 {name=l206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -370 2 0 {name=l207 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1020 -370 2 0 {name=l208 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1120 -150 2 0 {name=l209 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=l210 sig_type=std_logic lab=n}
