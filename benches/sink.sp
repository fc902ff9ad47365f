* sink: each channel's sink current with its SINK pin held at 1.2 V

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

* Operating point for the design notes: the probe nets and the first channel's pins, in V, and the supply current
foreach net core_ng core_pg core_pc core_nc core_nh core_r1 core_r2 dist_pg dist_pc dist_a0 startup_en
  let level = v(xdut.$net)
  echo "op_$net = $&level"
end
foreach pin vbn1 vbnc1 vbp1 vbpc1
  let level = v($pin)
  echo "op_$pin = $&level"
end
let supply = -i(vdd) * 1e6
echo "op_idd_ua = $&supply"
.endc
.end
