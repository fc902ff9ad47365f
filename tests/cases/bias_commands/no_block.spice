* A netlist of the core alone, with no levrik_bias subcircuit
.subckt levrik_core VDD VSS core_ng core_pg
X0 core_pg core_ng core_r1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
X1 core_r1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=20
.ends levrik_core
