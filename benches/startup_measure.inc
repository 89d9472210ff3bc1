.control
* X at full supply
op
let x_op_v = v(xgm.x)
print x_op_v
set operating = $curplot

* supply ramp, the lo held until it starts
tran 5n 25.08u 0 20n
let full = v(vdd)[length(v(vdd)) - 1]
let near_full = 0.999*full
let half = full/2
meas tran ramp_end when v(vdd)=$&near_full rise=1
meas tran lo_start when v(lo_in)=$&half rise=1

* bias settling, the last time X leaves 1 % of its operating point
* a bias that ends away from its operating point has no settling time
let error = abs(v(xgm.x) - {$operating}.x_op_v)/{$operating}.x_op_v
meas tran x_end_v find v(xgm.x) at=$&lo_start
meas tran end_error find error at=$&lo_start
meas tran last_out when error=0.01 cross=last
if end_error < 0.01
  let settle_us = 1e6*(last_out - ramp_end)
  print settle_us
else
  echo "Error: X ends the bias run outside 1 % of its operating point"
end

* divided clock over 30 of its periods, after 20 ns of lo
let count_from = lo_start + 20n
meas tran clk_first when v(clk)=$&half rise=1 td=$&count_from
meas tran clk_last when v(clk)=$&half rise=31 td=$&count_from
let divider_ratio = (clk_last - clk_first)/30/mean(v(lo_period))
print divider_ratio
.endc
