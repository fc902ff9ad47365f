.param rs = {2000.0+corner_factor*300.0} + switch*GAUSS(0,0.04,1)
