.lib tt
.param switch=0
.param corner_factor=1
.include res.spice
.endl tt
.lib hh
.param corner_factor=2
.endl hh
