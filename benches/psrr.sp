* psrr: each channel's sink current ripple at 100 kHz for a unit ripple on VDD, with its SINK pin held at 1.2 V

Vdd vdd 0 dc {vdd} ac 1
Xdut vdd 0 sink1 sink2 sink3 vbn1 vbn2 vbn3 vbnc1 vbnc2 vbnc3 vbp1 vbp2 vbp3 vbpc1 vbpc2 vbpc3 levrik_bias
Vsink1 sink1 0 1.2
Vsink2 sink2 0 1.2
Vsink3 sink3 0 1.2

.control
* Operating point
op
let supply = v(vdd)
let sink1 = -i(vsink1)
let sink2 = -i(vsink2)
let sink3 = -i(vsink3)
set supply = $&supply
set sink1 = $&sink1
set sink2 = $&sink2
set sink3 = $&sink3

* One point, at 100 kHz exactly
ac lin 1 100k 100k
let hertz = real(frequency)
echo "psrr_frequency_hz = $&hertz"
let level1 = $sink1 * 1e6
let level2 = $sink2 * 1e6
let level3 = $sink3 * 1e6
let ripple1 = abs(i(vsink1)) * 1e9
let ripple2 = abs(i(vsink2)) * 1e9
let ripple3 = abs(i(vsink3)) * 1e9
echo "sink_ua = $&level1"
echo "sink_ua = $&level2"
echo "sink_ua = $&level3"
echo "sink_ripple_na_per_v = $&ripple1"
echo "sink_ripple_na_per_v = $&ripple2"
echo "sink_ripple_na_per_v = $&ripple3"

* A channel under 1 uA, half the nominal sink, leaves every figure unprinted, so that a dead channel fails the row
if level1 ge 1 and level2 ge 1 and level3 ge 1
  let rejection1 = db($sink1 / ($supply * i(vsink1)))
  let rejection2 = db($sink2 / ($supply * i(vsink2)))
  let rejection3 = db($sink3 / ($supply * i(vsink3)))
  echo "sink_psrr_100k_db = $&rejection1"
  echo "sink_psrr_100k_db = $&rejection2"
  echo "sink_psrr_100k_db = $&rejection3"
end
.endc
.end
