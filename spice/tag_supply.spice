* tag supply macro
* regulator.spice must be included ahead of this file

.subckt tag_supply rf vss vrect vout rst_n clk trim5 trim4 trim3 trim2 trim1 trim0

* carrier to unregulated rail
xcore rf vrect vss core

* reference and trim, both run from the output
xreference vout vref ib_ota ib_por ok vss reference
xladder vout fb fb_uv fb_ov trim5 trim4 trim3 trim2 trim1 trim0 vss trim_ladder

* regulator and its output capacitor
xregulator vrect vref fb ib_ota ok vout vss regulator
xout vout vss out_cap

* power-on reset
xcomparator vout vref fb_uv fb_ov ib_por ok por_ok vss por_cmp
xsync clk por_ok rst_n vout vss por_sync

.ends tag_supply
