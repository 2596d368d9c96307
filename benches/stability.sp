* regulator loop gain, broken on the gate between the ota and the follower
.param iload_ua=10 code=32
.param bit5={floor(code/32)} bit4={floor(code/16)-2*floor(code/32)} bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

vrect vrect 0 {vdd}
iload vout 0 {iload_ua*1u}
xreference vout vref ib_ota vout ok 0 reference
xladder vout fb fb_uv fb_ov trim5 trim4 trim3 trim2 trim1 trim0 0 trim_ladder
xota vrect vref fb ib_ota ok tail gate vout 0 ota
xfollower vrect gate_follower vout tail 0 follower
xcap vout 0 out_cap
etrim5 trim5 0 vout 0 {bit5}
etrim4 trim4 0 vout 0 {bit4}
etrim3 trim3 0 vout 0 {bit3}
etrim2 trim2 0 vout 0 {bit2}
etrim1 trim1 0 vout 0 {bit1}
etrim0 trim0 0 vout 0 {bit0}

* closed at dc through 1 gohm, open in ac: the test signal drives the follower's gate, and the ota's
* gate capacitor stays on the ota side
rbreak gate gate_follower 1g
cbreak gate_follower probe 1
vprobe probe 0 0 ac 1

* The operating point has a second solution with the reference off, which Newton finds from a bare
* start, so every node of the reference and regulator starts from its settled level, taken from
* held-rail transients at the three corners and interpolated in the rail; the 10 Hz phase shows
* which solution was taken.
.func settled(slow, typical, fast) {slow*(vdd-2.5)*(vdd-3.2)/0.44 - typical*(vdd-2.1)*(vdd-3.2)/0.28 + fast*(vdd-2.1)*(vdd-2.5)/0.77}
.nodeset v(vout)={settled(0.970, 0.854, 0.775)} v(vref)={settled(0.455, 0.400, 0.363)}
.nodeset v(ok)={settled(0.970, 0.854, 0.771)} v(fb)={settled(0.455, 0.400, 0.363)}
.nodeset v(fb_uv)={settled(0.470, 0.414, 0.375)} v(fb_ov)={settled(0.440, 0.387, 0.352)}
.nodeset v(gate)={settled(1.794, 1.543, 1.329)} v(gate_follower)={settled(1.794, 1.543, 1.329)}
.nodeset v(tail)={settled(1.164, 1.005, 0.873)} v(ib_ota)={settled(1.250, 1.699, 2.421)}
.nodeset v(xreference.vn)={settled(0.252, 0.201, 0.162)} v(xreference.vp)={settled(0.507, 0.428, 0.376)}
.nodeset v(xreference.cascode)={settled(0.276, 0.308, 0.335)} v(xreference.ota_c)={settled(0.253, 0.216, 0.203)}
.nodeset v(xreference.h0)={settled(0.580, 0.485, 0.421)} v(xreference.h2)={settled(0.256, 0.205, 0.166)}
.nodeset v(xreference.okx)={settled(0.079, 0.085, 0.095)} v(xreference.start)={settled(0.015, 0.007, 0.004)}
.nodeset v(xreference.nq)={settled(0.306, 0.214, 0.134)} v(xreference.nr)={settled(0.053, 0.066, 0.082)}
.nodeset v(xreference.w1)={settled(0.920, 0.806, 0.724)} v(xreference.w2)={settled(0.864, 0.753, 0.667)}
.nodeset v(xreference.w3)={settled(0.797, 0.689, 0.600)} v(xreference.w4)={settled(0.709, 0.605, 0.511)}
.nodeset v(xota.left)={settled(0.645, 0.569, 0.498)} v(xota.right)={settled(0.645, 0.569, 0.498)}
.nodeset v(xota.down)={settled(0.273, 0.246, 0.245)} v(xota.turn)={settled(0.287, 0.266, 0.273)}
.nodeset v(xota.pmirror)={settled(1.411, 1.919, 2.718)} v(xota.hold)={vdd} v(xota.release)=0 v(xota.okb)=0
.nodeset v(xota.replica)={settled(0.089, 0.032, 0.104)} v(xota.diode)={settled(0.049, 0.029, 0.089)}
.nodeset v(xfollower.mirror)={settled(1.312, 1.808, 2.603)} v(xfollower.held)={settled(1.312, 1.808, 2.603)}
.nodeset v(xfollower.sense)={settled(1.734, 2.326, 3.097)} v(xfollower.cascode)={settled(1.897, 2.337, 3.103)}

.control
op
let vout_v = v(vout)
print vout_v
save vout gate gate_follower
ac dec 40 10 100meg
let loop = -v(gate)/v(gate_follower)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
meas ac phase_10hz_deg find loop_phase at=10
meas ac dc_gain_db find loop_db at=10
let pm_deg = 180 + phase_at_unity
print pm_deg
.endc
.end
