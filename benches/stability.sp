* regulator loop gain, broken at the ota feedback input
.param iload_ua=10 code=32
.param bit5={floor(code/32)} bit4={floor(code/16)-2*floor(code/32)} bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

vrect vrect 0 {vdd}
iload vout 0 {iload_ua*1u}
xreference vout vref ib_ota vout ok 0 reference
xladder vout fb_ladder fb_uv fb_ov trim5 trim4 trim3 trim2 trim1 trim0 0 trim_ladder
xregulator vrect vref fb_ota ib_ota ok vout 0 regulator
xcap vout 0 out_cap
etrim5 trim5 0 vout 0 {bit5}
etrim4 trim4 0 vout 0 {bit4}
etrim3 trim3 0 vout 0 {bit3}
etrim2 trim2 0 vout 0 {bit2}
etrim1 trim1 0 vout 0 {bit1}
etrim0 trim0 0 vout 0 {bit0}

* closed at dc through the gate input, open in ac: the test signal enters at the ota input
rbreak fb_ladder fb_ota 1g
cbreak fb_ota probe 1
vprobe probe 0 0 ac 1

.nodeset v(vout)=0.85 v(vref)=0.4 v(ok)=0.85 v(xregulator.gate)=1.7 v(xregulator.hold)={vdd} v(xregulator.release)=0

.control
ac dec 40 10 100meg
let loop = -v(fb_ladder)/v(fb_ota)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
meas ac dc_gain_db find loop_db at=10
let pm_deg = 180 + phase_at_unity
print pm_deg
.endc
.end
