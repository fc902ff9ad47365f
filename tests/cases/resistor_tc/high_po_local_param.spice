* res_high_po whose tc2 parameter is set only inside the subcircuit
.param   tc1pobody= 0.6e-3
.param
+ poly_dw = -0.056u
+ li_dw =  0.017u

.subckt  res_high_po r0 r1 b mult=1
+ w=1 l=1
.param  rbody_dw = {-0.001} tc2pobody = 1.5e-6
+ rhead_ps = 345.8312
rhead r0 rb rhead_model w = {w+rbody_dw+0.1558} l = 1
rbody rb r1 rbody_model w = {w+rbody_dw} l = {l+0.247}
.model rhead_model r
+ rsh = {rhead_ps}
.model rbody_model r
+ rsh = 325
+ tc1 = {tc1pobody} tc2 = {tc2pobody} tnom = 30
.ends res_high_po
