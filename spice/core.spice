.subckt core rf vrect vss
xmultiplier rf vrect vss multiplier
xlimiter vrect vss limiter
xrail vrect vss rail_cap
.ends core
