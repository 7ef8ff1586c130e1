* a bench whose bias current cannot be read
.param ibias=1.2x6u vcm=0.95
Ib vdd ib {ibias}
.end
