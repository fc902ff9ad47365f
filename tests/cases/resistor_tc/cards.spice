* two cards as in the kit, heads first
.model reshead r tc1 = 1 tc2 = 2 tnom = 3
.model resbody r tc1 = {-1.47e-3-5e-7*rs} tc2 = 2.7e-6 tnom = 25
