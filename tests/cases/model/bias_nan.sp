* hand-written: the operating point of a dead run, d1 not a number
.param vg1=0.774247
.param vd1=nan
