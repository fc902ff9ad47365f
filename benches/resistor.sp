* resistor: each drawn res_xhigh_po cell against a kit instance of its schematic size

* Drawn cells, as extracted
Vdrawn1 drawn1 0 {vdd}
Xdrawn1 drawn1 0 0 res_w0p35_l20
Vdrawn2 drawn2 0 {vdd}
Xdrawn2 drawn2 0 0 res_w0p69_l10
Vdrawn3 drawn3 0 {vdd}
Xdrawn3 drawn3 0 0 res_w1p41_l20
Vdrawn4 drawn4 0 {vdd}
Xdrawn4 drawn4 0 0 res_w5p73_l5

* Kit instances with the w and l of each cell's schematic
Vkit1 kit1 0 {vdd}
Xkit1 kit1 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=20
Vkit2 kit2 0 {vdd}
Xkit2 kit2 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=10
Vkit3 kit3 0 {vdd}
Xkit3 kit3 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=20
Vkit4 kit4 0 {vdd}
Xkit4 kit4 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=5

.control
op
* Same voltage across both, so the current ratio is the inverse resistance ratio
let r_err_pct = 100 * (i(vkit1) / i(vdrawn1) - 1)
print r_err_pct
let r_err_pct = 100 * (i(vkit2) / i(vdrawn2) - 1)
print r_err_pct
let r_err_pct = 100 * (i(vkit3) / i(vdrawn3) - 1)
print r_err_pct
let r_err_pct = 100 * (i(vkit4) / i(vdrawn4) - 1)
print r_err_pct
.endc

.end
