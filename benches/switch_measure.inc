.control
* two runs with different currents into xp
setplot const
let probe = 100u
op
let run_end = 4*v(lo_period)
tran 2p $&run_end
set quiet = $curplot
alter ixp dc = $&probe
let run_end = 4*mean(v(lo_period))
tran 2p $&run_end
set loaded = $curplot

* drop across each switch in the middle of its gate's high half-period, in
* the two cycles after the first
foreach cycle 1 2
  foreach run $quiet $loaded
    setplot $run
    unlet drop_p drop_n
    let window = mean(v(lo_period))
    let across_p = v(xp) - v(xdut.yp)
    let across_n = v(xp) - v(xdut.yn)
    meas tran rise_p when v(lop)=v(lon) rise=$cycle td=$&window
    meas tran fall_p when v(lop)=v(lon) fall=1 td=$&rise_p
    meas tran rise_n when v(lon)=v(lop) rise=$cycle td=$&window
    meas tran fall_n when v(lon)=v(lop) fall=1 td=$&rise_n
    let middle_p = (rise_p + fall_p)/2
    let middle_n = (rise_n + fall_n)/2
    meas tran drop_p find across_p at=$&middle_p
    meas tran drop_n find across_n at=$&middle_n
    meas tran gate_v find v(lop) at=$&middle_p
    meas tran gate_v find v(lon) at=$&middle_n
    unlet rise_p fall_p rise_n fall_n middle_p middle_n
  end
  let ron_ohm = (drop_p - {$quiet}.drop_p)/probe
  print ron_ohm
  unlet ron_ohm
  let ron_ohm = (drop_n - {$quiet}.drop_n)/probe
  print ron_ohm
  unlet ron_ohm
end
.endc
