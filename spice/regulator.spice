* the ota and the follower meet on gate and tail, so the stability bench opens gate between the two cells
.subckt regulator vrect vref fb ib_ota ok vout vss
xota vrect vref fb ib_ota ok tail gate vout vss ota
xfollower vrect gate vout tail vss follower
.ends regulator
