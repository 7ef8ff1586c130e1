* divider: VCM and the supply current at the corner's supply
XDUT vdd 0 vcm divider
Vsupply vdd 0 {vdd}
.control
op
let vcm_v = v(vcm)
let supply_a = -i(vsupply)
print vcm_v
print supply_a
.endc
.end
