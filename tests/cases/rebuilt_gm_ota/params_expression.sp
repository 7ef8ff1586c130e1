* a bench whose bias current is an expression
.param iref=1u ibias={2*iref}
Ib vdd ib {ibias}
.end
