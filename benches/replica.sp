* replica: a folded-cascode replica on each channel's VBP, VBPC, VBNC and VBN pins, its headroom and branch currents

Vdd vdd 0 {vdd}
Xdut vdd 0 sink1 sink2 sink3 vbn1 vbn2 vbn3 vbnc1 vbnc2 vbnc3 vbp1 vbp2 vbp3 vbpc1 vbpc2 vbpc3 levrik_bias
Vsink1 sink1 0 1.2
Vsink2 sink2 0 1.2
Vsink3 sink3 0 1.2

* Replica 1, sized as sizing.amplifier_devices
Vpsource1 vdd prail1 0
Xrep1_psource1 fold1 vbp1 prail1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=11.18 l=8
Xrep1_psource2 fold1 vbp1 prail1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=11.18 l=8
Xrep1_pcascode out1 vbpc1 fold1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=11.29 l=4
Xrep1_ncascode out1 vbnc1 load1 0 sky130_fd_pr__nfet_g5v0d10v5 w=9.97 l=4
Xrep1_nsource load1 vbn1 nrail1 0 sky130_fd_pr__nfet_g5v0d10v5 w=23.25 l=16
Vnsource1 nrail1 0 0
Xrep1_input fold1 out1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2

* Replica 2, sized as sizing.amplifier_devices
Vpsource2 vdd prail2 0
Xrep2_psource1 fold2 vbp2 prail2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=11.18 l=8
Xrep2_psource2 fold2 vbp2 prail2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=11.18 l=8
Xrep2_pcascode out2 vbpc2 fold2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=11.29 l=4
Xrep2_ncascode out2 vbnc2 load2 0 sky130_fd_pr__nfet_g5v0d10v5 w=9.97 l=4
Xrep2_nsource load2 vbn2 nrail2 0 sky130_fd_pr__nfet_g5v0d10v5 w=23.25 l=16
Vnsource2 nrail2 0 0
Xrep2_input fold2 out2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2

* Replica 3, sized as sizing.amplifier_devices
Vpsource3 vdd prail3 0
Xrep3_psource1 fold3 vbp3 prail3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=11.18 l=8
Xrep3_psource2 fold3 vbp3 prail3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=11.18 l=8
Xrep3_pcascode out3 vbpc3 fold3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=11.29 l=4
Xrep3_ncascode out3 vbnc3 load3 0 sky130_fd_pr__nfet_g5v0d10v5 w=9.97 l=4
Xrep3_nsource load3 vbn3 nrail3 0 sky130_fd_pr__nfet_g5v0d10v5 w=23.25 l=16
Vnsource3 nrail3 0 0
Xrep3_input fold3 out3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2

* ngspice keeps device parameters only when they are saved by name, and then keeps nodes and currents
* only with .save all beside them
.save all
.save @m.xrep1_psource1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xrep1_psource1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.xrep1_psource2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xrep1_psource2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.xrep1_pcascode.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xrep1_pcascode.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.xrep1_ncascode.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xrep1_ncascode.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xrep1_nsource.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xrep1_nsource.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xrep1_input.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xrep1_input.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xrep2_psource1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xrep2_psource1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.xrep2_psource2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xrep2_psource2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.xrep2_pcascode.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xrep2_pcascode.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.xrep2_ncascode.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xrep2_ncascode.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xrep2_nsource.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xrep2_nsource.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xrep2_input.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xrep2_input.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xrep3_psource1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xrep3_psource1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.xrep3_psource2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xrep3_psource2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.xrep3_pcascode.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xrep3_pcascode.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.xrep3_ncascode.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xrep3_ncascode.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xrep3_nsource.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xrep3_nsource.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xrep3_input.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xrep3_input.msky130_fd_pr__nfet_g5v0d10v5[vdsat]

.control
op
* Both kinds give VDS and VDSAT in the conducting direction. A device with drain and source the wrong
* way round then shows a negative VDS, which abs() would hide, so we subtract them as they come.

* Channel 1
let margin1 = vector(6)
let margin1[0] = @m.xrep1_psource1.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xrep1_psource1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin1[1] = @m.xrep1_psource2.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xrep1_psource2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin1[2] = @m.xrep1_pcascode.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xrep1_pcascode.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin1[3] = @m.xrep1_ncascode.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xrep1_ncascode.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin1[4] = @m.xrep1_nsource.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xrep1_nsource.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin1[5] = @m.xrep1_input.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xrep1_input.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let sat1 = 1000 * vecmin(margin1)
let sink1 = -i(vsink1)
let error1 = vector(2)
let error1[0] = abs(i(vpsource1) / (2 * sink1) - 1)
let error1[1] = abs(i(vnsource1) / sink1 - 1)
let current1 = 100 * vecmax(error1)

* Channel 2
let margin2 = vector(6)
let margin2[0] = @m.xrep2_psource1.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xrep2_psource1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin2[1] = @m.xrep2_psource2.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xrep2_psource2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin2[2] = @m.xrep2_pcascode.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xrep2_pcascode.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin2[3] = @m.xrep2_ncascode.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xrep2_ncascode.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin2[4] = @m.xrep2_nsource.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xrep2_nsource.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin2[5] = @m.xrep2_input.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xrep2_input.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let sat2 = 1000 * vecmin(margin2)
let sink2 = -i(vsink2)
let error2 = vector(2)
let error2[0] = abs(i(vpsource2) / (2 * sink2) - 1)
let error2[1] = abs(i(vnsource2) / sink2 - 1)
let current2 = 100 * vecmax(error2)

* Channel 3
let margin3 = vector(6)
let margin3[0] = @m.xrep3_psource1.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xrep3_psource1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin3[1] = @m.xrep3_psource2.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xrep3_psource2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin3[2] = @m.xrep3_pcascode.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xrep3_pcascode.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin3[3] = @m.xrep3_ncascode.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xrep3_ncascode.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin3[4] = @m.xrep3_nsource.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xrep3_nsource.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin3[5] = @m.xrep3_input.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xrep3_input.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let sat3 = 1000 * vecmin(margin3)
let sink3 = -i(vsink3)
let error3 = vector(2)
let error3[0] = abs(i(vpsource3) / (2 * sink3) - 1)
let error3[1] = abs(i(vnsource3) / sink3 - 1)
let current3 = 100 * vecmax(error3)

echo "sat_margin_mv = $&sat1"
echo "sat_margin_mv = $&sat2"
echo "sat_margin_mv = $&sat3"
echo "current_err_pct = $&current1"
echo "current_err_pct = $&current2"
echo "current_err_pct = $&current3"
.endc
.end
