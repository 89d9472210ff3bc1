.control
* the bus rests at the stack return level, read from the core
op
let rest = v(xcore.vrd)
set resting = $curplot
alter vbus dc = $&rest
op

* the outputs count only with the bus at that level
let bus_error = abs(v(bus) - {$resting}.rest)
if bus_error < 1u
  let vds_v = v(vdd) - v(out_p)
  print vds_v
  unlet vds_v
  let vds_v = v(vdd) - v(out_n)
  print vds_v
  unlet vds_v
else
  echo "Error: the bus is not at the stack return level"
end
ac lin 1 10meg 10meg
let sf_gain = mag(v(out_p))
print sf_gain
.endc
