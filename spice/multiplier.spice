.subckt multiplier rf vrect vss
x1 rf vss n1 vss pump_stage
x2 rf n1 n2 vss pump_stage
x3 rf n2 vrect vss pump_stage
.ends multiplier
