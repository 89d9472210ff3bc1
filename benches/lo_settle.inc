.control
* settled charge on the lo coupling capacitors
* the gates relax toward their dc level over tens of lo cycles, too slowly to
* simulate, so their start levels are found by shooting. each try runs four
* cycles and moves the start by the offset of the last two cycles' mean from
* the dc level, where a settled gate sits because its bias resistor carries no
* mean current
setplot const
let target_p = 0
let target_n = 0
let start_p = 0
let start_n = 0
op
let const.target_p = v(lop)
let const.target_n = v(lon)
let const.start_p = v(lop)
let const.start_n = v(lon)
foreach try 1 2 3 4 5
  alterparam gate_p = $&start_p
  alterparam gate_n = $&start_n
  reset
  let settle_end = 4*mean(v(lo_period))
  tran 2p $&settle_end
  let cycle_start = 2*mean(v(lo_period))
  let cycle_end = 4*mean(v(lo_period))
  meas tran mean_p avg v(lop) from=$&cycle_start to=$&cycle_end
  meas tran mean_n avg v(lon) from=$&cycle_start to=$&cycle_end
  let const.start_p = start_p - (mean_p - target_p)
  let const.start_n = start_n - (mean_n - target_n)
  let offset_p_mv = 1e3*(mean_p - target_p)
  let offset_n_mv = 1e3*(mean_n - target_n)
  print offset_p_mv offset_n_mv
end
alterparam gate_p = $&start_p
alterparam gate_n = $&start_n
reset
.endc
