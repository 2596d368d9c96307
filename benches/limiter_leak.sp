* limiter leakage at the low end of the rail window
* the drawn core with no carrier, so the pump diodes' reverse leakage counts with the limiter's
xcore 0 vrect 0 core
vrail vrect 0 {vdd}

.control
op
let ileak_ua = -i(vrail) * 1e6
print ileak_ua

* knee and clamp points of the same cell
dc vrail 1.5 3.6 0.005
let shunt = -i(vrail)
meas dc knee_1ua_v find v(vrect) when shunt=1e-6
meas dc clamp_1ma_v find v(vrect) when shunt=1e-3
meas dc clamp_3ma_v find v(vrect) when shunt=3e-3
.endc
