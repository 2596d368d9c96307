* start-up from zero on a rail step
.include ../spice/regulator.spice
.param code=32
.param bit5={floor(code/32)} bit4={floor(code/16)-2*floor(code/32)} bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* the rail rises in 1 us behind 100 ohm
vsupply supply 0 pwl(0 0 1u 0 2u {vdd})
rsupply supply vrect 100
rload vout 0 {0.85/20u}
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

* reset parts and the tag's clock
.include reset_rtl.spice
xreset vout vref fb_uv fb_ov ib_por ok clock rst_n 0 reset_rtl
.model sync_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/por_sync.vvp"]
vclock clock_source 0 pulse(0 0.85 100n 1n 1n 194.3n 390.6n)
rclock clock_source clock 1k

.control
save vout vrect ok rst_n xregulator.xota.okb
tran 0.1u 300u uic
meas tran final_v avg v(vout) from=280u to=300u
let outside = abs(v(vout) - final_v) - 0.02*final_v
meas tran last_out_s when outside=0 cross=last
meas tran vout_peak_v max v(vout)
meas tran okb_peak_v max v(xregulator.xota.okb)
meas tran ok_rise_s when v(ok)=0.5 rise=1
meas tran release_s when v(rst_n)=0.4 rise=1
meas tran peak_before_ok_v max v(vout) from=0 to=$&ok_rise_s
let settle_us = 1e6*(last_out_s - 1u)
let ok_us = 1e6*(ok_rise_s - 1u)
let release_us = 1e6*(release_s - 1u)
let lv_max_v = vout_peak_v
if okb_peak_v > vout_peak_v
  let lv_max_v = okb_peak_v
end
print settle_us ok_us release_us vout_peak_v peak_before_ok_v lv_max_v
.endc
.end
