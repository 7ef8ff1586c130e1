* a deck that calls a subcircuit nobody defined
Vdd vdd 0 1.8
Xmissing vdd 0 no_such_cell
.control
op
.endc
.end
