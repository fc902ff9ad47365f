* resistor: each drawn res_xhigh_po and res_high_po cell and array resistor against kit instances of its schematic size

* Drawn cells, as extracted
Vdrawn1 drawn1 0 {vdd}
Xdrawn1 drawn1 0 0 res_w0p35_l20
Vdrawn2 drawn2 0 {vdd}
Xdrawn2 drawn2 0 0 res_w0p69_l10
Vdrawn3 drawn3 0 {vdd}
Xdrawn3 drawn3 0 0 res_w1p41_l20
Vdrawn4 drawn4 0 {vdd}
Xdrawn4 drawn4 0 0 res_w5p73_l5
Vdrawn5 drawn5 0 {vdd}
Xdrawn5 drawn5 0 0 res_high_po_w0p69_l20
Vdrawn6 drawn6 0 {vdd}
Xdrawn6 drawn6 0 0 res_high_po_w1p41_l10

* Kit instances with the w and l of each cell's schematic
Vkit1 kit1 0 {vdd}
Xkit1 kit1 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=20
Vkit2 kit2 0 {vdd}
Xkit2 kit2 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=10
Vkit3 kit3 0 {vdd}
Xkit3 kit3 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=20
Vkit4 kit4 0 {vdd}
Xkit4 kit4 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=5
Vkit5 kit5 0 {vdd}
Xkit5 kit5 0 0 sky130_fd_pr__res_high_po_0p69 l=20
Vkit6 kit6 0 {vdd}
Xkit6 kit6 0 0 sky130_fd_pr__res_high_po_1p41 l=10

* Arrays, as extracted: one resistor of an instance driven, its other end and all other ports at 0
Varray1 array1 0 {vdd}
Xarray1 array1 0 0 res_array_aaaaaaaa
Varray2 array2 0 {vdd}
Xarray2 array2 0 0 0 0 res_array_abba
Varray3 array3 0 {vdd}
Xarray3 0 0 array3 0 0 res_array_abba
Varray4 array4 0 {vdd}
Xarray4 array4 0 0 0 0 res_high_po_array_abba
Varray5 array5 0 {vdd}
Xarray5 0 0 array5 0 0 res_high_po_array_abba

* Kit chains written like each array resistor's schematic: its units in series
Vchain1 chain1 0 {vdd}
Xchain1_1 chain1 chain1_1 0 sky130_fd_pr__res_xhigh_po_0p69 l=10
Xchain1_2 chain1_1 chain1_2 0 sky130_fd_pr__res_xhigh_po_0p69 l=10
Xchain1_3 chain1_2 chain1_3 0 sky130_fd_pr__res_xhigh_po_0p69 l=10
Xchain1_4 chain1_3 chain1_4 0 sky130_fd_pr__res_xhigh_po_0p69 l=10
Xchain1_5 chain1_4 chain1_5 0 sky130_fd_pr__res_xhigh_po_0p69 l=10
Xchain1_6 chain1_5 chain1_6 0 sky130_fd_pr__res_xhigh_po_0p69 l=10
Xchain1_7 chain1_6 chain1_7 0 sky130_fd_pr__res_xhigh_po_0p69 l=10
Xchain1_8 chain1_7 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=10
Vchain2 chain2 0 {vdd}
Xchain2_1 chain2 chain2_1 0 sky130_fd_pr__res_xhigh_po_0p69 l=10
Xchain2_2 chain2_1 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=10
Vchain3 chain3 0 {vdd}
Xchain3_1 chain3 chain3_1 0 sky130_fd_pr__res_xhigh_po_0p69 l=10
Xchain3_2 chain3_1 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=10
Vchain4 chain4 0 {vdd}
Xchain4_1 chain4 chain4_1 0 sky130_fd_pr__res_high_po_0p69 l=20
Xchain4_2 chain4_1 0 0 sky130_fd_pr__res_high_po_0p69 l=20
Vchain5 chain5 0 {vdd}
Xchain5_1 chain5 chain5_1 0 sky130_fd_pr__res_high_po_0p69 l=20
Xchain5_2 chain5_1 0 0 sky130_fd_pr__res_high_po_0p69 l=20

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
let r_err_pct = 100 * (i(vkit5) / i(vdrawn5) - 1)
print r_err_pct
let r_err_pct = 100 * (i(vkit6) / i(vdrawn6) - 1)
print r_err_pct
let r_err_pct = 100 * (i(vchain1) / i(varray1) - 1)
print r_err_pct
let r_err_pct = 100 * (i(vchain2) / i(varray2) - 1)
print r_err_pct
let r_err_pct = 100 * (i(vchain3) / i(varray3) - 1)
print r_err_pct
let r_err_pct = 100 * (i(vchain4) / i(varray4) - 1)
print r_err_pct
let r_err_pct = 100 * (i(vchain5) / i(varray5) - 1)
print r_err_pct
.endc

.end
