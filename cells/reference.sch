v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start-up} -20 -900 0 0 0.3 0.3 {}
T {current mirror, one unit of about 20 nA a branch} 360 -900 0 0 0.3 0.3 {}
T {current set by vref on a long lv stack} 360 -860 0 0 0.3 0.3 {}
T {vref: hv over lv threshold difference on top of an hv ptat step} 1000 -860 0 0 0.3 0.3 {}
T {sinks, drains under hv cascodes gated by vdd} 1600 -900 0 0 0.3 0.3 {}
T {headroom replica} 2880 -900 0 0 0.3 0.3 {}
T {window of vref around a slow copy} 3300 -900 0 0 0.3 0.3 {}
T {ok} 4380 -900 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -700 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} 1560 -330 0 0 {name=p1 lab=vref}
C {devices/iopin.sym} 2060 120 0 0 {name=p2 lab=ib_ota}
C {devices/iopin.sym} 2260 120 0 0 {name=p3 lab=ib_por}
C {devices/iopin.sym} 5260 300 0 0 {name=p4 lab=ok}
C {devices/iopin.sym} -200 500 0 0 {name=p5 lab=vss}
N -200 -700 80 -700 {lab=vdd}
N 80 -700 420 -700 {lab=vdd}
N 420 -700 540 -700 {lab=vdd}
N 540 -700 660 -700 {lab=vdd}
N 660 -700 780 -700 {lab=vdd}
N 780 -700 1060 -700 {lab=vdd}
N 1060 -700 1260 -700 {lab=vdd}
N 1260 -700 1520 -700 {lab=vdd}
N 1520 -700 1660 -700 {lab=vdd}
N 1660 -700 2000 -700 {lab=vdd}
N 2000 -700 2200 -700 {lab=vdd}
N 2200 -700 2960 -700 {lab=vdd}
N 2960 -700 3160 -700 {lab=vdd}
N 3160 -700 3540 -700 {lab=vdd}
N 3540 -700 3700 -700 {lab=vdd}
N 3700 -700 3860 -700 {lab=vdd}
N 3860 -700 4020 -700 {lab=vdd}
N 4020 -700 4420 -700 {lab=vdd}
N 4420 -700 4560 -700 {lab=vdd}
N 4560 -700 4820 -700 {lab=vdd}
N -200 500 80 500 {lab=vss}
N 80 500 260 500 {lab=vss}
N 260 500 900 500 {lab=vss}
N 900 500 1060 500 {lab=vss}
N 1060 500 1660 500 {lab=vss}
N 1660 500 1780 500 {lab=vss}
N 1780 500 1900 500 {lab=vss}
N 1900 500 2060 500 {lab=vss}
N 2060 500 2260 500 {lab=vss}
N 2260 500 2380 500 {lab=vss}
N 2380 500 2500 500 {lab=vss}
N 2500 500 2620 500 {lab=vss}
N 2620 500 2740 500 {lab=vss}
N 2740 500 2960 500 {lab=vss}
N 2960 500 3160 500 {lab=vss}
N 3160 500 3360 500 {lab=vss}
N 3360 500 3540 500 {lab=vss}
N 3540 500 3700 500 {lab=vss}
N 3700 500 3900 500 {lab=vss}
N 3900 500 4020 500 {lab=vss}
N 4020 500 4420 500 {lab=vss}
N 4420 500 4820 500 {lab=vss}
N 4820 500 4980 500 {lab=vss}
N 4980 500 5140 500 {lab=vss}
N 260 -520 380 -520 {lab=p}
N 380 -520 420 -520 {lab=p}
N 420 -520 500 -520 {lab=p}
N 500 -520 540 -520 {lab=p}
N 540 -520 620 -520 {lab=p}
N 620 -520 660 -520 {lab=p}
N 660 -520 740 -520 {lab=p}
N 740 -520 780 -520 {lab=p}
N 780 -520 900 -520 {lab=p}
N 900 -520 1020 -520 {lab=p}
N 1020 -520 1220 -520 {lab=p}
N 1220 -520 1480 -520 {lab=p}
N 1480 -520 1620 -520 {lab=p}
N 1620 -520 2920 -520 {lab=p}
N 2920 -520 3120 -520 {lab=p}
C {devices/lab_wire.sym} 260 -520 0 0 {name=w0 sig_type=std_logic lab=p}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MP0A
w=2u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {four units for the current-setting stack, so that stack needs only ten segments} 460 -780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -600 2 0 {name=l1 sig_type=std_logic lab=vdd}
N 420 -700 420 -630 {lab=vdd}
N 380 -600 380 -520 {lab=p}
N 420 -570 420 -520 {lab=p}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -600 0 0 {name=MP0B
w=2u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 -600 2 0 {name=l2 sig_type=std_logic lab=vdd}
N 540 -700 540 -630 {lab=vdd}
N 500 -600 500 -520 {lab=p}
N 540 -570 540 -520 {lab=p}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -600 0 0 {name=MP0C
w=2u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 660 -600 2 0 {name=l3 sig_type=std_logic lab=vdd}
N 660 -700 660 -630 {lab=vdd}
N 620 -600 620 -520 {lab=p}
N 660 -570 660 -520 {lab=p}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -600 0 0 {name=MP0D
w=2u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 -600 2 0 {name=l4 sig_type=std_logic lab=vdd}
N 780 -700 780 -630 {lab=vdd}
N 740 -600 740 -520 {lab=p}
N 780 -570 780 -520 {lab=p}
N 900 -520 900 -480 {lab=p}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -450 0 0 {name=MD1
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {ten 1/10 segments: a 10 um channel is the longest the kit draws,
1 um wide holds the corner spread of the current to about 2} 440 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -450 2 0 {name=l5 sig_type=std_logic lab=vss}
N 860 -450 860 -370 {lab=vref}
N 900 -420 900 -400 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -370 0 0 {name=MD2
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 900 -370 2 0 {name=l6 sig_type=std_logic lab=vss}
N 860 -370 860 -290 {lab=vref}
N 900 -340 900 -320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -290 0 0 {name=MD3
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 900 -290 2 0 {name=l7 sig_type=std_logic lab=vss}
N 860 -290 860 -210 {lab=vref}
N 900 -260 900 -240 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -210 0 0 {name=MD4
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 900 -210 2 0 {name=l8 sig_type=std_logic lab=vss}
N 860 -210 860 -130 {lab=vref}
N 900 -180 900 -160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -130 0 0 {name=MD5
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 900 -130 2 0 {name=l9 sig_type=std_logic lab=vss}
N 860 -130 860 -50 {lab=vref}
N 900 -100 900 -80 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -50 0 0 {name=MD6
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 900 -50 2 0 {name=l10 sig_type=std_logic lab=vss}
N 860 -50 860 30 {lab=vref}
N 900 -20 900 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 30 0 0 {name=MD7
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 900 30 2 0 {name=l11 sig_type=std_logic lab=vss}
N 860 30 860 110 {lab=vref}
N 900 60 900 80 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 110 0 0 {name=MD8
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 900 110 2 0 {name=l12 sig_type=std_logic lab=vss}
N 860 110 860 190 {lab=vref}
N 900 140 900 160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 190 0 0 {name=MD9
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 900 190 2 0 {name=l13 sig_type=std_logic lab=vss}
N 860 190 860 270 {lab=vref}
N 900 220 900 240 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 270 0 0 {name=MD10
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 900 270 2 0 {name=l14 sig_type=std_logic lab=vss}
N 900 300 900 500 {lab=vss}
N 860 270 860 340 {lab=vref}
C {devices/lab_pin.sym} 860 340 0 0 {name=l15 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -600 0 0 {name=MP1
w=2u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -600 2 0 {name=l16 sig_type=std_logic lab=vdd}
N 1060 -700 1060 -630 {lab=vdd}
N 1020 -600 1020 -520 {lab=p}
N 1060 -570 1060 -400 {lab=c}
N 1060 -400 1060 -330 {lab=c}
N 1020 -400 1060 -400 {lab=c}
N 1020 -400 1020 -300 {lab=c}
N 1000 -400 1020 -400 {lab=c}
N 1000 -400 1000 -150 {lab=c}
N 1000 -150 1020 -150 {lab=c}
C {devices/lab_wire.sym} 1000 -400 0 0 {name=w1 sig_type=std_logic lab=c}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -600 0 0 {name=MP2
w=2u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1260 -600 2 0 {name=l17 sig_type=std_logic lab=vdd}
N 1260 -700 1260 -630 {lab=vdd}
N 1220 -600 1220 -520 {lab=p}
N 1260 -570 1260 -470 {lab=g}
N 1260 -470 1260 -430 {lab=g}
N 1220 -470 1260 -470 {lab=g}
N 1220 -470 1220 -400 {lab=g}
N 1200 -470 1220 -470 {lab=g}
N 1200 -470 1200 -260 {lab=g}
N 1200 -260 1220 -260 {lab=g}
C {devices/lab_wire.sym} 1200 -470 0 0 {name=w2 sig_type=std_logic lab=g}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=MP3
w=2u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {injects a second unit into vref, so MB runs at twice the current of MT} 1260 -780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -600 2 0 {name=l18 sig_type=std_logic lab=vdd}
N 1520 -700 1520 -630 {lab=vdd}
N 1480 -600 1480 -520 {lab=p}
N 1520 -570 1520 -330 {lab=vref}
N 1260 -330 1520 -330 {lab=vref}
N 1520 -330 1560 -330 {lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -300 0 0 {name=MC
w=28u
l=1u
ng=28
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {28 fingers of 1/1 against MA carrying four times its current:
the ptat step that cancels the remaining slope} 1090 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 -300 2 0 {name=l19 sig_type=std_logic lab=vss}
N 1060 -270 1060 -220 {lab=m}
N 1060 -220 1060 -180 {lab=m}
N 1060 -220 1260 -220 {lab=m}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -150 0 0 {name=MA
w=3u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {12 um2 for matching} 1100 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 -150 2 0 {name=l20 sig_type=std_logic lab=vss}
N 1060 -120 1060 500 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -400 0 0 {name=MT
w=2u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {lv, 10 um2 at about 100 nA a square,
where its slope holds over the corners} 1290 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 -400 2 0 {name=l21 sig_type=std_logic lab=vss}
N 1260 -370 1260 -330 {lab=vref}
N 1260 -330 1260 -290 {lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -260 0 0 {name=MB
w=10u
l=1u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {hv, ten 1/1 fingers: lowest extrapolated
threshold of the hv shapes} 1290 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 -260 2 0 {name=l22 sig_type=std_logic lab=vss}
N 1260 -230 1260 -220 {lab=m}
C {devices/lab_wire.sym} 1260 -220 0 0 {name=w3 sig_type=std_logic lab=m}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -600 0 0 {name=MPW
w=0.2u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {with MK an lv inverter on vref: start stays high until vref passes about 0.3 V} -20 -780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 -600 2 0 {name=l23 sig_type=std_logic lab=vdd}
N 80 -700 80 -630 {lab=vdd}
N 40 -600 40 -540 {lab=vref}
N 40 -540 40 -480 {lab=vref}
N 0 -540 40 -540 {lab=vref}
C {devices/lab_pin.sym} 0 -540 0 0 {name=l24 sig_type=std_logic lab=vref}
N 80 -570 80 -540 {lab=start}
N 80 -540 80 -510 {lab=start}
N 80 -540 180 -540 {lab=start}
N 180 -540 180 -400 {lab=start}
N 180 -400 220 -400 {lab=start}
C {devices/lab_wire.sym} 180 -540 0 0 {name=w4 sig_type=std_logic lab=start}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -480 0 0 {name=MK
w=0.15u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 80 -480 2 0 {name=l25 sig_type=std_logic lab=vss}
N 80 -450 80 500 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -400 0 0 {name=MS
w=1u
l=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {kick on the mirror; hv and 1/5 so it leaks nothing once off
and does not overdrive the core} 300 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 -400 2 0 {name=l26 sig_type=std_logic lab=vss}
N 260 -430 260 -520 {lab=p}
N 260 -370 260 500 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -600 0 0 {name=MP4
w=2u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1660 -600 2 0 {name=l27 sig_type=std_logic lab=vdd}
N 1660 -700 1660 -630 {lab=vdd}
N 1620 -600 1620 -520 {lab=p}
N 1660 -570 1660 320 {lab=n}
N 1620 320 1660 320 {lab=n}
N 1660 320 1740 320 {lab=n}
N 1740 320 1780 320 {lab=n}
N 1780 320 1860 320 {lab=n}
N 1860 320 1900 320 {lab=n}
N 1900 320 2020 320 {lab=n}
N 2020 320 2220 320 {lab=n}
N 2220 320 2340 320 {lab=n}
N 2340 320 2460 320 {lab=n}
N 2460 320 2580 320 {lab=n}
N 2580 320 2700 320 {lab=n}
C {devices/lab_wire.sym} 1620 320 0 0 {name=w5 sig_type=std_logic lab=n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 400 0 0 {name=MN0A
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {three 20 um2 units share one branch: a unit sinks near 6.5 nA} 1600 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1660 400 2 0 {name=l28 sig_type=std_logic lab=vss}
N 1620 400 1620 320 {lab=n}
N 1660 320 1660 370 {lab=n}
N 1660 430 1660 500 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 400 0 0 {name=MN0B
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1780 400 2 0 {name=l29 sig_type=std_logic lab=vss}
N 1740 400 1740 320 {lab=n}
N 1780 320 1780 370 {lab=n}
N 1780 430 1780 500 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 400 0 0 {name=MN0C
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 400 2 0 {name=l30 sig_type=std_logic lab=vss}
N 1860 400 1860 320 {lab=n}
N 1900 320 1900 370 {lab=n}
N 1900 430 1900 500 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 200 0 0 {name=MOC
w=1u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {hv cascode: ib_ota reaches up to 3.2 V} 1720 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2060 200 2 0 {name=l31 sig_type=std_logic lab=vss}
N 2060 170 2060 120 {lab=ib_ota}
N 2000 -700 2000 200 {lab=vdd}
N 2000 200 2020 200 {lab=vdd}
N 2060 230 2060 370 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 400 0 0 {name=MO
w=2.5u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {1.25 units: 8 nA typical, 5 to 10.5 nA over the corners} 1940 600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2060 400 2 0 {name=l32 sig_type=std_logic lab=vss}
N 2020 400 2020 320 {lab=n}
N 2060 430 2060 500 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 200 0 0 {name=MPOC
w=1u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2260 200 2 0 {name=l33 sig_type=std_logic lab=vss}
N 2260 170 2260 120 {lab=ib_por}
N 2200 -700 2200 200 {lab=vdd}
N 2200 200 2220 200 {lab=vdd}
N 2260 230 2260 280 {}
N 2260 280 2380 280 {}
N 2380 280 2500 280 {}
N 2500 280 2620 280 {}
N 2620 280 2740 280 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 400 0 0 {name=MPA
w=2.2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {five units of 1.1: 36 nA typical for the reset comparator, as before} 2240 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 400 2 0 {name=l34 sig_type=std_logic lab=vss}
N 2220 400 2220 320 {lab=n}
N 2260 280 2260 370 {}
N 2260 430 2260 500 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 400 0 0 {name=MPB
w=2.2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2380 400 2 0 {name=l35 sig_type=std_logic lab=vss}
N 2340 400 2340 320 {lab=n}
N 2380 280 2380 370 {}
N 2380 430 2380 500 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 400 0 0 {name=MPC
w=2.2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2500 400 2 0 {name=l36 sig_type=std_logic lab=vss}
N 2460 400 2460 320 {lab=n}
N 2500 280 2500 370 {}
N 2500 430 2500 500 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 400 0 0 {name=MPD
w=2.2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2620 400 2 0 {name=l37 sig_type=std_logic lab=vss}
N 2580 400 2580 320 {lab=n}
N 2620 280 2620 370 {}
N 2620 430 2620 500 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 400 0 0 {name=MPE
w=2.2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2740 400 2 0 {name=l38 sig_type=std_logic lab=vss}
N 2700 400 2700 320 {lab=n}
N 2740 280 2740 370 {}
N 2740 430 2740 500 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -600 0 0 {name=MP5
w=2u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2960 -600 2 0 {name=l39 sig_type=std_logic lab=vdd}
N 2960 -700 2960 -630 {lab=vdd}
N 2920 -600 2920 -520 {lab=p}
N 2960 -570 2960 -200 {lab=h}
N 2960 -200 2960 -130 {lab=h}
N 2900 -200 2960 -200 {lab=h}
N 2900 -200 2900 400 {lab=h}
N 2960 -200 3100 -200 {lab=h}
N 3100 -200 3100 400 {lab=h}
C {devices/lab_wire.sym} 2900 -200 0 0 {name=w6 sig_type=std_logic lab=h}
T {six 1/10 in series: the replica drops
out some 50 mV above the core's g} 2640 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 -100 0 0 {name=MR1
w=1u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2960 -100 2 0 {name=l113 sig_type=std_logic lab=vss}
N 2900 -100 2920 -100 {lab=h}
N 2960 -70 2960 -30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 0 0 0 {name=MR2
w=1u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2960 0 2 0 {name=l114 sig_type=std_logic lab=vss}
N 2900 0 2920 0 {lab=h}
N 2960 30 2960 70 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 100 0 0 {name=MR3
w=1u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2960 100 2 0 {name=l115 sig_type=std_logic lab=vss}
N 2900 100 2920 100 {lab=h}
N 2960 130 2960 170 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 200 0 0 {name=MR4
w=1u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2960 200 2 0 {name=l116 sig_type=std_logic lab=vss}
N 2900 200 2920 200 {lab=h}
N 2960 230 2960 270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 300 0 0 {name=MR5
w=1u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2960 300 2 0 {name=l117 sig_type=std_logic lab=vss}
N 2900 300 2920 300 {lab=h}
N 2960 330 2960 370 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 400 0 0 {name=MR6
w=1u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2960 400 2 0 {name=l118 sig_type=std_logic lab=vss}
N 2900 400 2920 400 {lab=h}
N 2960 430 2960 500 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -600 0 0 {name=MP6A
w=2u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3160 -600 2 0 {name=l42 sig_type=std_logic lab=vdd}
N 3160 -700 3160 -630 {lab=vdd}
N 3120 -600 3120 -520 {lab=p}
N 3120 -520 3120 -500 {lab=p}
N 3160 -570 3160 -530 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -500 0 0 {name=MP6B
w=2u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {MP6A and MP6B, two units in series: okx falls
while the replica carries half a unit, far
beyond the mismatch of the two stacks} 2640 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3160 -500 2 0 {name=l106 sig_type=std_logic lab=vdd}
N 3160 -470 3160 -300 {lab=okx}
N 3160 -300 3160 -130 {lab=okx}
N 3160 -300 3220 -300 {lab=okx}
C {devices/lab_wire.sym} 3220 -300 0 0 {name=w7 sig_type=std_logic lab=okx}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 -100 0 0 {name=MRT1
w=1u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3160 -100 2 0 {name=l107 sig_type=std_logic lab=vss}
N 3100 -100 3120 -100 {lab=h}
N 3160 -70 3160 -30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 0 0 0 {name=MRT2
w=1u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3160 0 2 0 {name=l108 sig_type=std_logic lab=vss}
N 3100 0 3120 0 {lab=h}
N 3160 30 3160 70 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 100 0 0 {name=MRT3
w=1u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3160 100 2 0 {name=l109 sig_type=std_logic lab=vss}
N 3100 100 3120 100 {lab=h}
N 3160 130 3160 170 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 200 0 0 {name=MRT4
w=1u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3160 200 2 0 {name=l110 sig_type=std_logic lab=vss}
N 3100 200 3120 200 {lab=h}
N 3160 230 3160 270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 300 0 0 {name=MRT5
w=1u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3160 300 2 0 {name=l111 sig_type=std_logic lab=vss}
N 3100 300 3120 300 {lab=h}
N 3160 330 3160 370 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 400 0 0 {name=MRT6
w=1u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3160 400 2 0 {name=l112 sig_type=std_logic lab=vss}
N 3100 400 3120 400 {lab=h}
N 3160 430 3160 500 {lab=vss}
N 3360 -310 3360 -360 {lab=vref}
C {devices/lab_pin.sym} 3360 -360 2 0 {name=l45 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 -280 0 0 {name=MRS1
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {four 1/10 segments at MT's gate drive:
about 22 Mohm, which tracks MT's current} 3180 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3360 -280 2 0 {name=l46 sig_type=std_logic lab=vss}
N 3280 -280 3320 -280 {lab=g}
C {devices/lab_pin.sym} 3280 -280 0 0 {name=l47 sig_type=std_logic lab=g}
N 3320 -280 3320 -200 {lab=g}
N 3360 -250 3360 -230 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 -200 0 0 {name=MRS2
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3360 -200 2 0 {name=l48 sig_type=std_logic lab=vss}
N 3320 -200 3320 -120 {lab=g}
N 3360 -170 3360 -150 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 -120 0 0 {name=MRS3
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3360 -120 2 0 {name=l49 sig_type=std_logic lab=vss}
N 3320 -120 3320 -40 {lab=g}
N 3360 -90 3360 -70 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 -40 0 0 {name=MRS4
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3360 -40 2 0 {name=l50 sig_type=std_logic lab=vss}
N 3360 -10 3360 40 {lab=slow}
N 3360 40 3360 410 {lab=slow}
N 3360 40 3420 40 {lab=slow}
C {devices/lab_wire.sym} 3420 40 0 0 {name=w8 sig_type=std_logic lab=slow}
C {sg13g2_pr/cap_cmim.sym} 3360 440 0 0 {name=CS
model=cap_cmim
w=9u
l=9u
m=1
spiceprefix=X}
T {0.12 pF: the slow copy
lags vref by about 4 us.
Its charging current comes
out of vref, so a larger
capacitor holds vref back
while the core starts} 3390 150 0 0 0.2 0.2 {}
N 3360 470 3360 500 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 -600 0 1 {name=MPL
w=2u
l=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3700 -600 0 0 {name=l51 sig_type=std_logic lab=vdd}
N 3700 -700 3700 -630 {lab=vdd}
N 3580 -600 3580 -540 {}
N 3580 -540 3700 -540 {}
N 3700 -540 3740 -540 {}
N 3740 -540 3740 -600 {}
N 3700 -570 3700 -540 {}
N 3700 -540 3700 -130 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 -600 0 1 {name=MPLC
w=3u
l=4u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {1.5 times each side, against one unit: the window spans n Ut ln 2, about 5% of vref} 3500 -780 0 0 0.2 0.2 {}
T {loads of 1 um fingers, 4 um long, ratio by finger count: their gates sit at vdd until n is up,
and the tail then pulls this small gate down to its level within a few us} 3500 -760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3540 -600 0 0 {name=l52 sig_type=std_logic lab=vdd}
N 3540 -700 3540 -630 {lab=vdd}
N 3540 -570 3540 0 {lab=wl}
N 3540 0 3540 370 {lab=wl}
N 3540 0 4380 0 {lab=wl}
C {devices/lab_wire.sym} 3540 0 0 0 {name=w9 sig_type=std_logic lab=wl}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 -100 0 0 {name=ML
w=4u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {20 um2 pair} 3740 -200 0 0 0.2 0.2 {}
N 3620 -100 3660 -100 {lab=vref}
C {devices/lab_pin.sym} 3620 -100 0 0 {name=l53 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3700 -100 2 0 {name=l54 sig_type=std_logic lab=vss}
N 3700 -70 3700 -40 {lab=tail}
N 3860 -70 3860 -40 {lab=tail}
N 3700 -40 3780 -40 {lab=tail}
N 3780 -40 3860 -40 {lab=tail}
N 3780 -40 3780 300 {lab=tail}
N 3700 300 3780 300 {lab=tail}
N 3780 300 3900 300 {lab=tail}
N 3700 300 3700 370 {lab=tail}
N 3900 300 3900 370 {lab=tail}
C {devices/lab_wire.sym} 3780 -40 0 0 {name=w10 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 -100 0 1 {name=MRR
w=4u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 3900 -100 3940 -100 {lab=slow}
C {devices/lab_pin.sym} 3940 -100 2 0 {name=l55 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 3860 -100 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 400 0 0 {name=MWA
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {tail of two units} 3660 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3660 400 0 0 {name=l57 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 3700 400 2 0 {name=l58 sig_type=std_logic lab=vss}
N 3700 430 3700 500 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3880 400 0 0 {name=MWB
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3860 400 0 0 {name=l59 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 3900 400 2 0 {name=l60 sig_type=std_logic lab=vss}
N 3900 430 3900 500 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 -600 0 0 {name=MPR
w=2u
l=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3860 -600 2 0 {name=l61 sig_type=std_logic lab=vdd}
N 3860 -700 3860 -630 {lab=vdd}
N 3820 -600 3820 -540 {lab=dr}
N 3820 -540 3860 -540 {lab=dr}
N 3860 -540 3980 -540 {lab=dr}
N 3980 -540 3980 -600 {lab=dr}
N 3860 -570 3860 -540 {lab=dr}
N 3860 -540 3860 -130 {lab=dr}
C {devices/lab_wire.sym} 3820 -540 0 0 {name=w11 sig_type=std_logic lab=dr}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -600 0 0 {name=MPRC
w=3u
l=4u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 4020 -600 2 0 {name=l62 sig_type=std_logic lab=vdd}
N 4020 -700 4020 -630 {lab=vdd}
N 4020 -570 4020 -450 {lab=wr}
N 4020 -450 4020 200 {lab=wr}
N 4020 200 4020 370 {lab=wr}
N 4020 -450 4500 -450 {lab=wr}
N 4500 -450 4500 -600 {lab=wr}
N 4500 -600 4520 -600 {lab=wr}
N 4020 200 4380 200 {lab=wr}
C {devices/lab_wire.sym} 4020 -450 0 0 {name=w12 sig_type=std_logic lab=wr}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 400 0 0 {name=MNL
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3500 400 0 0 {name=l63 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 3540 400 2 0 {name=l64 sig_type=std_logic lab=vss}
N 3540 430 3540 500 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 400 0 0 {name=MNR
w=2u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3980 400 0 0 {name=l65 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 4020 400 2 0 {name=l66 sig_type=std_logic lab=vss}
N 4020 430 4020 500 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -600 0 0 {name=MNA1
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {wbad: vref out of the window on either side} 4380 -780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4420 -600 2 0 {name=l67 sig_type=std_logic lab=vdd}
N 4420 -700 4420 -630 {lab=vdd}
N 4380 -600 4380 0 {lab=wl}
N 4380 0 4380 100 {lab=wl}
N 4420 -570 4420 -520 {lab=wbad}
N 4420 -520 4560 -520 {lab=wbad}
N 4420 -520 4420 -400 {lab=wbad}
N 4420 -400 4420 40 {lab=wbad}
N 4420 40 4420 70 {lab=wbad}
N 4420 -400 4780 -400 {lab=wbad}
N 4420 40 5080 40 {lab=wbad}
N 5080 40 5080 400 {lab=wbad}
N 5080 400 5100 400 {lab=wbad}
C {devices/lab_wire.sym} 4560 -520 0 0 {name=w13 sig_type=std_logic lab=wbad}
C {sg13g2_pr/sg13_lv_pmos.sym} 4540 -600 0 0 {name=MNA2
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 4560 -600 2 0 {name=l68 sig_type=std_logic lab=vdd}
N 4560 -700 4560 -630 {lab=vdd}
N 4560 -570 4560 -520 {lab=wbad}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 100 0 0 {name=MNA3
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 4420 100 2 0 {name=l69 sig_type=std_logic lab=vss}
N 4420 130 4420 170 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 200 0 0 {name=MNA4
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 4420 200 2 0 {name=l70 sig_type=std_logic lab=vss}
N 4420 230 4420 270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 300 0 0 {name=MNA5
w=1u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {hv on n like the window's sinks: wbad
cannot fall before they are biased} 4440 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4380 300 0 0 {name=l97 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 4420 300 2 0 {name=l98 sig_type=std_logic lab=vss}
N 4420 330 4420 500 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -600 0 0 {name=MNO1
w=1u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {ok: no headroom fault, start-up off and vref in its window} 4840 -780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4820 -600 2 0 {name=l71 sig_type=std_logic lab=vdd}
N 4820 -700 4820 -630 {lab=vdd}
N 4740 -600 4780 -600 {lab=okx}
N 4740 -600 4740 400 {lab=okx}
N 4740 400 4780 400 {lab=okx}
C {devices/lab_pin.sym} 4740 -600 0 0 {name=l72 sig_type=std_logic lab=okx}
N 4820 -570 4820 -530 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -500 0 0 {name=MNO2
w=1u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 4820 -500 2 0 {name=l73 sig_type=std_logic lab=vdd}
N 4700 -500 4780 -500 {lab=start}
N 4700 -500 4700 340 {lab=start}
N 4700 340 4940 340 {lab=start}
N 4940 340 4940 400 {lab=start}
C {devices/lab_pin.sym} 4700 -500 0 0 {name=l74 sig_type=std_logic lab=start}
N 4820 -470 4820 -430 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -400 0 0 {name=MNO3
w=1u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 4820 -400 2 0 {name=l75 sig_type=std_logic lab=vdd}
N 4820 -370 4820 300 {lab=ok}
N 4820 300 4820 370 {lab=ok}
N 4820 300 4980 300 {lab=ok}
N 4980 300 4980 370 {lab=ok}
N 4980 300 5140 300 {lab=ok}
N 5140 300 5140 370 {lab=ok}
N 5140 300 5260 300 {lab=ok}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 400 0 0 {name=MNO4
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 4820 400 2 0 {name=l76 sig_type=std_logic lab=vss}
N 4820 430 4820 500 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 400 0 0 {name=MNO5
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 4980 400 2 0 {name=l77 sig_type=std_logic lab=vss}
N 4980 430 4980 500 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5120 400 0 0 {name=MNO6
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 5140 400 2 0 {name=l78 sig_type=std_logic lab=vss}
N 5140 430 5140 500 {lab=vss}
T {wire loads} 5400 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 5440 -600 0 0 {name=CW_p
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 5440 -630 0 0 {name=l79 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 5440 -570 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5540 -600 0 0 {name=CW_vref
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 5540 -630 0 0 {name=l81 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 5540 -570 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5640 -600 0 0 {name=CW_c
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 5640 -630 0 0 {name=l83 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 5640 -570 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5740 -600 0 0 {name=CW_g
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 5740 -630 0 0 {name=l85 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 5740 -570 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5440 -460 0 0 {name=CW_m
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 5440 -490 0 0 {name=l87 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 5440 -430 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5540 -460 0 0 {name=CW_n
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 5540 -490 0 0 {name=l89 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 5540 -430 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5640 -460 0 0 {name=CW_start
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 5640 -490 0 0 {name=l91 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 5640 -430 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5740 -460 0 0 {name=CW_okx
model=cparasitic
C=3f
spiceprefix=X}
C {devices/lab_pin.sym} 5740 -490 0 0 {name=l93 sig_type=std_logic lab=okx}
C {devices/lab_pin.sym} 5740 -430 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5840 -460 0 0 {name=CW_h
model=cparasitic
C=6f
spiceprefix=X}
C {devices/lab_pin.sym} 5840 -490 0 0 {name=l95 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 5840 -430 0 0 {name=l96 sig_type=std_logic lab=vss}
