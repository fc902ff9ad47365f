* startup: each channel's sink after a 1 us and a 1 ms supply ramp from 0 V, against the running state

* The supply stands at VDD for the running state, then rises from 0 V. It has no DC value, because ngspice
* would start the transient from that in place of the ramp's first point.
.param ramp=1u rising=0
Vdd vdd 0 pwl(0 {vdd*(1-rising)} {ramp} {vdd})
Xdut vdd 0 sink1 sink2 sink3 vbn1 vbn2 vbn3 vbnc1 vbnc2 vbnc3 vbp1 vbp2 vbp3 vbpc1 vbpc2 vbpc3 levrik_bias
Vsink1 sink1 0 1.2
Vsink2 sink2 0 1.2
Vsink3 sink3 0 1.2

* A breakpoint every 0.5 us from the end of the ramp holds the time step short in the 50 us that t90 reads,
* and nowhere else
Vwindow window 0 pulse(0 0 {ramp} 0.25u 0.25u 0 0.5u)
Rwindow window 0 1k

.include startup_settings.spice

.control
set wr_singlescale
set wr_vecnames
op
let running1 = -i(vsink1)
let running2 = -i(vsink2)
let running3 = -i(vsink3)
wrdata running.txt running1 running2 running3

alterparam rising=1
reset
tran 0.1u 51u
let supply = v(vdd)
let sink1 = -i(vsink1)
let sink2 = -i(vsink2)
let sink3 = -i(vsink3)
wrdata fast.txt supply sink1 sink2 sink3

alterparam ramp=1m
reset
tran 10u 1.05m
let supply = v(vdd)
let sink1 = -i(vsink1)
let sink2 = -i(vsink2)
let sink3 = -i(vsink3)
wrdata slow.txt supply sink1 sink2 sink3
.endc
.end
