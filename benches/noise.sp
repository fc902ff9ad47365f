* noise: channel 1's sink current noise from 100 Hz to 10 MHz, rms, with its SINK pin held at 1.2 V

Vdd vdd 0 dc {vdd} ac 1
Xdut vdd 0 sink1 sink2 sink3 vbn1 vbn2 vbn3 vbnc1 vbnc2 vbnc3 vbp1 vbp2 vbp3 vbpc1 vbpc2 vbpc3 levrik_bias
Vsink1 sink1 0 1.2
Vsink2 sink2 0 1.2
Vsink3 sink3 0 1.2
* Channel 1's sink current as a voltage, 1 V per A, since .noise reads a voltage
Hsense sense 0 Vsink1 1

.control
op
let level = -i(vsink1) * 1e6
echo "sink_ua = $&level"
set level = $&level

noise v(sense) vdd dec 20 100 10meg
* A sink under 1 uA, half the nominal current, prints no figure, so that a dead channel does not read quiet
if $level ge 1
  let total = onoise_total * 1e9
  echo "sink_noise_na = $&total"
end
.endc
.end
