* one res_high_po_0p35, l = 3.48, as drawn for the gm_ota degeneration
Vprobe probe 0 dc 0.01
Xr probe 0 0 sky130_fd_pr__res_high_po_0p35 l=3.48

.control
op
let r_ohm = -0.01/i(vprobe)
print r_ohm
.endc
.end
