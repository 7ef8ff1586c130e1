* a bench without its bias current
.param vcm=0.95
Ib vdd ib 1u
.end
