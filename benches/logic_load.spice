* bench logic load: a clock driver and toggling registers whose outputs drive long wires

.subckt logic_load clock vdd vss

* clock driver
xdriver clock_net clock vdd vss sg13g2_buf_4
xcclock clock_net vss cparasitic c=400f

* toggling registers, all clocked on the rising edge
xr0 q0 d0 clock_net d0 vdd vdd vss sg13g2_dfrbp_1
xr1 q1 d1 clock_net d1 vdd vdd vss sg13g2_dfrbp_1
xr2 q2 d2 clock_net d2 vdd vdd vss sg13g2_dfrbp_1
xr3 q3 d3 clock_net d3 vdd vdd vss sg13g2_dfrbp_1

* output buses, rising on the clock's rising edge
xb0 bus0 q0 vdd vss sg13g2_buf_4
xb1 bus1 d0 vdd vss sg13g2_buf_4
xb2 bus2 q1 vdd vss sg13g2_buf_4
xb3 bus3 d1 vdd vss sg13g2_buf_4
xcb0 bus0 vss cparasitic c=2p
xcb1 bus1 vss cparasitic c=2p
xcb2 bus2 vss cparasitic c=2p
xcb3 bus3 vss cparasitic c=2p

.ends logic_load
