* ideal start-up: the supply ramps to 1.2 V in 1 us, X ramps from x_from at
* 1 us to x_final at x_settled, and its operating point is x_op. the lo starts
* at 25 us and the divided clock rises 100 ps later, at ratio times the lo
* period

.param period=416.6667p
.param x_op=0.5 x_from=0.4 x_final=0.5 x_settled=3u
.param ratio=4 clk_high=1.2

vsup vdd 0 dc 1.2 pwl(0 0 1u 1.2)
vperiod lo_period 0 {period}
vlo lo_in 0 pulse(0 1.2 25u 30p 30p {period/2-30p} {period})
vclk clk 0 pulse(0 {clk_high} 25.0001u 30p 30p {ratio*period/2-30p} {ratio*period})

.subckt ideal_gm
vx x 0 dc {x_op} pwl(0 0 1u {x_from} {x_settled} {x_final})
.ends ideal_gm
xgm ideal_gm
