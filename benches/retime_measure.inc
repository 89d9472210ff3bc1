.control
run

* switches with sources at vcm turn on near 0.82 V at the gate (tt, 100 nA
* times W/L, 0.80 V at ff_cold); the read switches, whose bus side sits near
* 0 V, near 0.43 V (0.41 V at ff_cold); the lower levels of 0.75 V and 0.3 V,
* which leave room for a bus at -0.1 V, make every gap conservative
let level = 0.75
let rd_level = 0.3
let half = v(vdd)[0]/2
let tstart = 13n

* sampling edges against the slot grid
meas tran first_sample when v(bpv0)=$&level fall=1 td=$&tstart
meas tran next_sample when v(bpv0)=$&level fall=2 td=$&tstart
let slot = (next_sample - first_sample)/4
let offsets = vector(4)
foreach cap 1 2 3
  meas tran sample when v(bpv$cap)=$&level fall=1 td=$&tstart
  let lag = (sample - first_sample)/slot
  let offsets[$cap] = (lag - floor(lag + 0.5))*slot
  unlet sample lag
end
let skew_ps = (maximum(offsets) - minimum(offsets))*1e12
print skew_ps

* non-overlap gaps, one rotation
foreach cap 0 1 2 3
  * no space before $cap, which the netlist reader takes for a comment
  let before = 3+$cap -4*floor((3+$cap)/4)
  meas tran sample when v(bpv$cap)=$&level fall=1 td=$&tstart
  let open_from = sample - slot - 0.5n
  let sample_from = sample - 0.5n
  let read_from = sample + slot - 0.5n
  meas tran rst_off when v(rst$cap)=$&level fall=1 td=$&open_from
  meas tran int_on when v(int$cap)=$&level rise=1 td=$&open_from
  meas tran bpv_off when v(bpv$cap)=$&level fall=1 td=$&sample_from
  meas tran int_off when v(int$cap)=$&level fall=1 td=$&sample_from
  meas tran rd_on when v(rd$cap)=$&rd_level rise=1 td=$&sample_from
  meas tran rd_off when v(rd$cap)=$&rd_level fall=1 td=$&read_from
  * the read before this one ends at about the same clock edge as this sample
  meas tran rd_before_off when v(rd$&before)=$&rd_level fall=1 td=$&sample_from
  meas tran rst_on when v(rst$cap)=$&level rise=1 td=$&read_from
  meas tran bpv_on when v(bpv$cap)=$&level rise=1 td=$&read_from
  meas tran adc_rise when v(adc_clk)=$&half rise=1 td=$&read_from

  * a failed measure leaves no vector behind, so nothing stale is printed
  let gap_ps = (int_on - rst_off)*1e12
  print gap_ps
  unlet gap_ps
  let gap_ps = (int_off - bpv_off)*1e12
  print gap_ps
  unlet gap_ps
  let gap_ps = (rd_on - int_off)*1e12
  print gap_ps
  unlet gap_ps
  let gap_ps = (rd_on - bpv_off)*1e12
  print gap_ps
  unlet gap_ps
  let gap_ps = (rst_on - rd_off)*1e12
  print gap_ps
  unlet gap_ps
  let gap_ps = (bpv_on - rd_off)*1e12
  print gap_ps
  unlet gap_ps
  let gap_ps = (rd_on - rd_before_off)*1e12
  print gap_ps
  unlet gap_ps
  let adc_lead_ps = (rd_off - adc_rise)*1e12
  print adc_lead_ps
  unlet adc_lead_ps sample rst_off int_on bpv_off int_off rd_on rd_off rd_before_off rst_on bpv_on adc_rise before
end

* adc_clk rate over four slots
meas tran adc_first when v(adc_clk)=$&half rise=1 td=$&tstart
meas tran adc_fifth when v(adc_clk)=$&half rise=5 td=$&tstart
let adc_clk_mhz = 4/(adc_fifth - adc_first)/1e6
print adc_clk_mhz

* retime supply over one rotation
let rotation_end = tstart + 4*slot
meas tran retime_current avg i(vretime) from=$&tstart to=$&rotation_end
let power_mw = -retime_current*v(vdd)[0]*1e3
print power_mw
.endc
