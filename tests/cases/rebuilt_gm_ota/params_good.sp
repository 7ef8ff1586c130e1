* bias parameters across a continuation line, as a bench reads them
.param ibias=1.226u ibias_low=0.7334u vcm=0.95
+ ibias_high=2.375u swing=90.35m
Ib vdd ib {ibias}
.end
