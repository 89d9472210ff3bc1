.control
save v(out_p) v(out_n) v(adc_clk) v(rst_n) v(vdd)
run

let half = v(vdd)[0]/2
meas tran released when v(rst_n)=$&half rise=1

* the first 16 output samples after reset are settling, and the next four
* read each rotating capacitor once
let sample = 17
while sample <= 20
  meas tran strobe when v(adc_clk)=$&half rise=$&sample td=$&released
  meas tran held_p find v(out_p) at=$&strobe
  meas tran held_n find v(out_n) at=$&strobe

  * a failed measure leaves no vector behind, so nothing stale is printed
  let offset_mv = (held_p - held_n)*1e3
  print offset_mv
  unlet offset_mv strobe held_p held_n
  let sample = sample + 1
end
.endc
