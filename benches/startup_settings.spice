* Settings shared by the start-up, stuck-state and zero-current benches of levrik_bias

* Gear, because the trapezoidal method made the sinks alternate from step to step (design review C3), and rshunt,
* so that a gate left open is pulled to 0 V and the deck still simulates. With abstol and vntol at their defaults
* (1 pA, 1 uV) a ramp at 125 C took up to 8,000 steps in its first 100 us, where every current is leakage.
.option method=gear rshunt=1e12 abstol=1e-11 vntol=1e-5

* Running state near tt, 27 C, from the sink bench's operating point at 3.3 V. Each PMOS-side net is written
* against VDD, so that one set of guesses serves every supply. A slice can stick on its own while the core runs
* (design review B2), so its pins are set too.
.nodeset v(xdut.core_ng)=0.91 v(xdut.core_pg)={vdd-1.15} v(xdut.core_pc)={vdd-1.6}
.nodeset v(xdut.dist_pg)={vdd-1.34} v(xdut.dist_pc)={vdd-1.9} v(xdut.startup_en)=0
.nodeset v(vbn1)=0.94 v(vbnc1)=1.3 v(vbp1)={vdd-1.3} v(vbpc1)={vdd-1.84}
.nodeset v(vbn2)=0.94 v(vbnc2)=1.3 v(vbp2)={vdd-1.3} v(vbpc2)={vdd-1.84}
.nodeset v(vbn3)=0.94 v(vbnc3)=1.3 v(vbp3)={vdd-1.3} v(vbpc3)={vdd-1.84}
