* a bench that sets its bias current twice
.param ibias=1.226u vcm=0.95
.param ibias=5u
Ib vdd ib {ibias}
.end
