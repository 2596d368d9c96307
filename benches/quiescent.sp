* quiescent current of reference, ladder, regulator and reset from a settled transient
.include ../spice/regulator.spice
.param code=32
.param bit5={floor(code/32)} bit4={floor(code/16)-2*floor(code/32)} bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

vrect vrect 0 {vdd}
vsink vout sink 0
isink sink 0 10u
xreference vout vref ib_ota ib_por ok 0 reference
xladder vout fb fb_uv fb_ov trim5 trim4 trim3 trim2 trim1 trim0 0 trim_ladder
xregulator vrect vref fb ib_ota ok vout 0 regulator
xcap vout 0 out_cap
etrim5 trim5 0 vout 0 {bit5}
etrim4 trim4 0 vout 0 {bit4}
etrim3 trim3 0 vout 0 {bit3}
etrim2 trim2 0 vout 0 {bit2}
etrim1 trim1 0 vout 0 {bit1}
etrim0 trim0 0 vout 0 {bit0}

* reset parts, the clock stopped as with the logic idle
xcomparator vout vref fb_uv fb_ov ib_por ok por_ok 0 por_cmp
xsync clock por_ok rst_n vout 0 por_sync
vclock clock 0 0

* The operating point has a second solution with the reference off, so the transient's initial
* solution holds these levels instead, and the supply settles from there.
.ic v(vout)=0.85 v(vref)=0.416 v(ok)=0.85 v(fb)=0.416 v(xreference.p)=0.48 v(xreference.c)=0.56 v(xreference.g)=0.61
.ic v(xreference.m)=0.1 v(xreference.start)=0 v(xreference.slow)=0.416
.ic v(ib_ota)={vdd-0.75} v(xregulator.xota.pmirror)={vdd-0.6} v(xregulator.gate)=1.6
.ic v(xregulator.xota.hold)={vdd} v(xregulator.xota.release)=0

.control
save vrect#branch vsink#branch vout
tran 0.5u 300u
meas tran rail_a avg vrect#branch from=200u to=300u
meas tran sink_a avg vsink#branch from=200u to=300u
meas tran vout_v avg v(vout) from=200u to=300u
let iq_ua = (-rail_a - sink_a)*1e6
print iq_ua
.endc
.end
