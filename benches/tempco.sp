* tempco: each channel's largest sink deviation from its own 27 C value, -40 to 125 C

Vdd vdd 0 {vdd}
Xdut vdd 0 sink1 sink2 sink3 vbn1 vbn2 vbn3 vbnc1 vbnc2 vbnc3 vbp1 vbp2 vbp3 vbpc1 vbpc2 vbpc3 levrik_bias
Vsink1 sink1 0 1.2
Vsink2 sink2 0 1.2
Vsink3 sink3 0 1.2

.control
* Reference at 27 C, which the 5 C sweep does not pass through
option temp=27
op
let reference1 = i(vsink1)
let reference2 = i(vsink2)
let reference3 = i(vsink3)
set reference1 = $&reference1
set reference2 = $&reference2
set reference3 = $&reference3

dc temp -40 125 5
let deviation1 = 100 * vecmax(abs(i(vsink1) / $reference1 - 1))
let deviation2 = 100 * vecmax(abs(i(vsink2) / $reference2 - 1))
let deviation3 = 100 * vecmax(abs(i(vsink3) / $reference3 - 1))
echo "sink_dev_pct = $&deviation1"
echo "sink_dev_pct = $&deviation2"
echo "sink_dev_pct = $&deviation3"
.endc
.end
