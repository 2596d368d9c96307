* por_sync's gates on por_ok stop the slow transients with "timestep too small" (design notes), so
* they run its RTL. The deck defines the model sync_rtl, a d_cosim of build/logic/por_sync.vvp, since
* only the deck knows the path.
.subckt reset_rtl vout vref fb_uv fb_ov ib_por ok clock rst_n vss
xcomparator vout vref fb_uv fb_ov ib_por ok por_ok vss por_cmp

* inputs switch at half the output
bclock clock_level vss v=v(clock, vss)/max(v(vout, vss), 0.2)
breset reset_level vss v=v(por_ok, vss)/max(v(vout, vss), 0.2)
asense [clock_level reset_level] [clock_bit reset_bit] sense
.model sense adc_bridge(in_low=0.5 in_high=0.5)

* four flip-flops
async [clock_bit reset_bit] [release_bit] null sync_rtl

* rst_n swings to the output
adrive [release_bit] [release] drive
.model drive dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
brelease rst_n vss v=v(release, vss)*v(vout, vss)

* input capacitance of the flip-flops' reset and clock pins
creset por_ok vss 24f
cclock clock vss 15f
.ends reset_rtl
