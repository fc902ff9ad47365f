* mc: channel-to-channel spread of the sink currents in one mismatch sample, each SINK pin held at 1.2 V

* The kit's mismatch section asks signoff for statistical models. It puts its own header in this line's place
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm

Vdd vdd 0 {vdd}
Xdut vdd 0 sink1 sink2 sink3 vbn1 vbn2 vbn3 vbnc1 vbnc2 vbnc3 vbp1 vbp2 vbp3 vbpc1 vbpc2 vbpc3 levrik_bias
Vsink1 sink1 0 1.2
Vsink2 sink2 0 1.2
Vsink3 sink3 0 1.2

.control
op
let sink1 = -i(vsink1) * 1e6
let sink2 = -i(vsink2) * 1e6
let sink3 = -i(vsink3) * 1e6
echo "sink_ua = $&sink1"
echo "sink_ua = $&sink2"
echo "sink_ua = $&sink3"

* Variance over the three channels with the unbiased divisor of 2, relative to their mean squared
let mean = (sink1 + sink2 + sink3) / 3
let spread = (sink1 - mean) * (sink1 - mean) + (sink2 - mean) * (sink2 - mean) + (sink3 - mean) * (sink3 - mean)
let channel_var = spread / (2 * mean * mean)
echo "channel_var = $&channel_var"
.endc
.end
