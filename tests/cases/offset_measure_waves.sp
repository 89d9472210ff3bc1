* ideal follower outputs with a known offset at the adc_clk instants
* sample n is held from 0.2 ns after strobe n-1 to 0.2 ns after strobe n, and
* the difference out_p - out_n of sample n is scale*(offset + step*(n mod 4)),
* plus settle for the first 16 samples

.param slot=3.3333n
.param release=3n
.param first={release+2n}
.param hold=0.2n
.param offset=6m step=1m settle=50m scale=1 polarity=1
.param strobe_high=1.2 strobes=100

vsup vdd 0 1.2
vrst rst_n 0 pwl(0 0 {release} 0 {release+0.1n} 1.2)

* the first crossing of each 40 ps ramp at 0.6 V lies exactly on its strobe
vadc adc_clk 0 pulse(0 {strobe_high} {first-20p} 40p 40p {slot/2-40p} {slot} {strobes})

bshown shown 0 v=floor((time - first - hold)/slot) + 2
bdiff diff 0 v=scale*(offset + step*(v(shown) - 4*floor(v(shown)/4)) + (v(shown) < 16.5 ? settle : 0))
bout_p out_p 0 v=0.7 + polarity*v(diff)/2
bout_n out_n 0 v=0.7 - polarity*v(diff)/2

.tran 10p 75n 0 10p
