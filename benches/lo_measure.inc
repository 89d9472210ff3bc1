.control
* six lo cycles from settled gates, measured over the last four
op
let run_end = 6*v(lo_period)
tran 1p $&run_end 0 1p
let period = mean(v(lo_period))
let tend = time[length(time) - 1]
let tstart = tend - 4*period
let level = $thlevel

* overlap at each crossing
* the crossings are taken half a period early, so that the falling edge paired
* with the last one still lies inside the transient
let tcross = tstart - period/2
foreach count 1 2 3 4
  meas tran tcp when v(lop)=v(lon) rise=$count td=$&tcross
  let tfrom = tcp - period/4
  meas tran tup when v(lop)=$&level rise=1 td=$&tfrom
  meas tran tdown when v(lon)=$&level fall=1 td=$&tfrom
  let overlap_ps = (tdown - tup)*1e12
  print overlap_ps
  unlet tcp tfrom tup tdown overlap_ps
  meas tran tcn when v(lon)=v(lop) rise=$count td=$&tcross
  let tfrom = tcn - period/4
  meas tran tup when v(lon)=$&level rise=1 td=$&tfrom
  meas tran tdown when v(lop)=$&level fall=1 td=$&tfrom
  let overlap_ps = (tdown - tup)*1e12
  print overlap_ps
  unlet tcn tfrom tup tdown overlap_ps
end

* levels and edges of each phase
foreach gate lop lon
  meas tran vhigh_v max v($gate) from=$&tstart to=$&tend
  meas tran vlow_v min v($gate) from=$&tstart to=$&tend
  meas tran vdc_v avg v($gate) from=$&tstart to=$&tend
  let v20 = vlow_v + 0.2*(vhigh_v - vlow_v)
  let v80 = vlow_v + 0.8*(vhigh_v - vlow_v)
  meas tran t20 when v($gate)=$&v20 rise=1 td=$&tstart
  meas tran t80 when v($gate)=$&v80 rise=1 td=$&t20
  let edge_ps = (t80 - t20)*1e12
  print edge_ps
  unlet t20 t80 edge_ps
  meas tran t80 when v($gate)=$&v80 fall=1 td=$&tstart
  meas tran t20 when v($gate)=$&v20 fall=1 td=$&t80
  let edge_ps = (t20 - t80)*1e12
  print edge_ps
  unlet t20 t80 edge_ps vhigh_v vlow_v vdc_v v20 v80
end

* buffer power
meas tran buffer_current avg i(vbuf) from=$&tstart to=$&tend
let power_mw = -buffer_current*mean(v(vdd))*1e3
print power_mw
.endc
