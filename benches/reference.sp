* reference: level, drift over temperature, supply current and line sensitivity
.param supply=0.85

* the supply rises from zero in each run, so the start-up sets the operating point
vsupply vdd 0 pwl(0 0 5u {supply})
vota ib_ota 0 {vdd}
vpor ib_por 0 0.5
xreference vdd vref ib_ota ib_por ok 0 reference

.control
save vref ok vsupply#branch vota#branch vpor#branch

* three temperatures at 0.85 V
option temp = -20
tran 0.2u 150u
meas tran cold_v avg v(vref) from=130u to=150u
set cold_v_s = $&cold_v
meas tran cold_a avg vsupply#branch from=130u to=150u
set cold_a_s = $&cold_a
meas tran cold_ok_v min v(ok) from=130u to=150u
set cold_ok_v_s = $&cold_ok_v
reset
option temp = 70
tran 0.2u 150u
meas tran hot_v avg v(vref) from=130u to=150u
set hot_v_s = $&hot_v
meas tran hot_a avg vsupply#branch from=130u to=150u
set hot_a_s = $&hot_a
meas tran hot_ok_v min v(ok) from=130u to=150u
set hot_ok_v_s = $&hot_ok_v
reset
option temp = 27
tran 0.2u 150u
meas tran vref_v avg v(vref) from=130u to=150u
set vref_v_s = $&vref_v
meas tran room_a avg vsupply#branch from=130u to=150u
set room_a_s = $&room_a
meas tran room_ok_v min v(ok) from=130u to=150u
set room_ok_v_s = $&room_ok_v
meas tran ota_a avg vota#branch from=130u to=150u
set ota_a_s = $&ota_a
meas tran por_a avg vpor#branch from=130u to=150u
set por_a_s = $&por_a

* line at the corner's own temperature, which reset restores, from 0.80 to 0.90 V and wider from 0.75 to 1.0 V
alterparam supply = 0.80
reset
tran 0.2u 150u
meas tran low_v avg v(vref) from=130u to=150u
set low_v_s = $&low_v
alterparam supply = 0.90
reset
tran 0.2u 150u
meas tran high_v avg v(vref) from=130u to=150u
set high_v_s = $&high_v
alterparam supply = 0.75
reset
tran 0.2u 150u
meas tran lowest_v avg v(vref) from=130u to=150u
set lowest_v_s = $&lowest_v
alterparam supply = 1.0
reset
tran 0.2u 150u
meas tran highest_v avg v(vref) from=130u to=150u
set highest_v_s = $&highest_v

* the measures belong to the plot of their own run, so they return through variables
let cold_v = $cold_v_s
let cold_a = $cold_a_s
let cold_ok_v = $cold_ok_v_s
let hot_v = $hot_v_s
let hot_a = $hot_a_s
let hot_ok_v = $hot_ok_v_s
let vref_v = $vref_v_s
let room_a = $room_a_s
let room_ok_v = $room_ok_v_s
let ota_a = $ota_a_s
let por_a = $por_a_s
let low_v = $low_v_s
let high_v = $high_v_s
let lowest_v = $lowest_v_s
let highest_v = $highest_v_s
* level of the typical schematic at 27 C and 0.85 V, from which the spread counts
let design_v = 0.4163
let spread_pct = 100 * abs(vref_v - design_v) / design_v
let drift_cold_pct = 100 * (cold_v - vref_v) / vref_v
let drift_hot_pct = 100 * (hot_v - vref_v) / vref_v
let drift_pct = abs(drift_cold_pct)
if abs(drift_hot_pct) > drift_pct
  let drift_pct = abs(drift_hot_pct)
end
let current_ua = -1e6 * room_a
if -1e6 * cold_a > current_ua
  let current_ua = -1e6 * cold_a
end
if -1e6 * hot_a > current_ua
  let current_ua = -1e6 * hot_a
end
let line_pct_v = 100 * abs(high_v - low_v) / 0.1 / vref_v
let line_wide_pct_v = 100 * abs(highest_v - lowest_v) / 0.25 / vref_v
let ib_ota_na = 1e9 * abs(ota_a)
let ib_por_na = 1e9 * abs(por_a)
let ok_low_v = room_ok_v
if cold_ok_v < ok_low_v
  let ok_low_v = cold_ok_v
end
if hot_ok_v < ok_low_v
  let ok_low_v = hot_ok_v
end
print vref_v spread_pct drift_cold_pct drift_hot_pct drift_pct current_ua line_pct_v line_wide_pct_v ib_ota_na ib_por_na ok_low_v
.endc
.end
