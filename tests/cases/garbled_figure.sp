* a deck that prints a figure whose value is not a number
Vdd vdd 0 1.8
Rload vdd 0 1k
.control
op
echo "gain_db = twelve"
.endc
.end
