v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage of the multiplier: clamp into the pump node, peak diode onto the stage output} -300 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 150 0 0 {name=p1 lab=rf}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=in}
C {devices/iopin.sym} 440 90 2 0 {name=p3 lab=out}
C {devices/iopin.sym} 440 240 2 0 {name=p4 lab=vss}
N -300 -60 20 -60 {lab=in}
N 20 -60 20 -30 {lab=in}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
w=40u
l=0.45u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {clamp diode, in to mid. At carrier-on every pump node swings about 1 V below ground while the
stage inputs are still low (from zero at 7 dBm, tt, schematic), so no well may sit on mid: the clamp
is an hv NMOS with its body on vss, the anode of the first stage and below the anode of the others.
Its source junction then conducts only alongside the channel, and no junction of it is forward-biased
in the running pump. A PMOS whose well follows the higher of anode and cathode still fell to -0.54 V
at carrier-on, since the pump node drags the floating well faster than 0.5 um switches restore it.
40 um: the -4 dBm rail at 24 uA, slow_cold, is 2.778 V at 40 um, 2.768 V at 20 um and 2.737 V
at 80 um (scratch held-rail runs, schematic)} -380 -250 0 0 0.2 0.2 {}
N -20 0 -20 -30 {lab=in}
N -20 -30 20 -30 {lab=in}
N 20 0 60 0 {lab=vss}
C {devices/lab_pin.sym} 60 0 2 0 {name=l8 sig_type=std_logic lab=vss}
N 20 30 120 30 {lab=mid}
C {devices/lab_wire.sym} 90 30 0 0 {name=l1 sig_type=std_logic lab=mid}
N 120 30 220 30 {lab=mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 60 0 0 {name=M2
w=40u
l=0.4u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {peak diode, well on the cathode (out), which stays above -0.3 V from carrier-on;
40 um: 20 um gave 1.80 V against 2.00 V at -6 dBm, 24 uA, slow_cold (held-rail runs, schematic),
and 50 um adds under 1 mV to the rail of M1's runs} 250 -40 0 0 0.2 0.2 {}
N 180 60 180 90 {lab=out}
N 180 90 220 90 {lab=out}
N 220 60 240 60 {lab=out}
N 240 60 240 90 {lab=out}
N 240 90 220 90 {lab=out}
N 240 90 320 90 {lab=out}
N 320 90 440 90 {lab=out}
C {sg13g2_pr/cap_cmim.sym} 120 60 0 0 {name=C1
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
T {pump, 2 pF, bottom plate on the driven rf side} 60 300 0 0 0.2 0.2 {}
N 120 90 120 150 {lab=rf}
N -300 150 120 150 {lab=rf}
C {sg13g2_pr/cap_cmim.sym} 320 120 0 0 {name=C2
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
T {storage, 2 pF for 13 mV ripple at 24 uA} 300 160 0 0 0.2 0.2 {}
N 320 150 320 240 {lab=vss}
N 320 240 440 240 {lab=vss}
