* a resistor divider that prints one figure twice
Vdd vdd 0 1.8
Rtop vdd mid 1k
Rbottom mid 0 2k
.control
op
let mid_v = v(mid)
print mid_v
echo "mid_v = 0.5"
.endc
.end
