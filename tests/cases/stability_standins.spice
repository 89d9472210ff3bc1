* stand-ins for sakmix_gm with a known bias loop, for the tests of benches/stability.sp

* forward path gn to x: gain -1000 with a pole at 1 MHz; feedback x to gn: a pole at 10 Hz through Rf
.subckt loop_known rf_in xp ibias vbn vdd vss
eamp xo vss gn vss -1000
ro xo x 1k
co x vss 159.155p
rf x gn 1meg
cg gn vss 15.9155n
rbias ibias vss 1k
rvbn vbn vss 1k
rxp xp vss 1meg
.ends loop_known

* the same loop with half the forward gain
.subckt loop_half rf_in xp ibias vbn vdd vss
eamp xo vss gn vss -500
ro xo x 1k
co x vss 159.155p
rf x gn 1meg
cg gn vss 15.9155n
rbias ibias vss 1k
rvbn vbn vss 1k
rxp xp vss 1meg
.ends loop_half
