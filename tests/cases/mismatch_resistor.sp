* one mismatched resistor, to show that a seed fixes the draw
XR1 a 0 0 sky130_fd_pr__res_high_po_0p35 l=3.48
Va a 0 0.05
.control
op
let r_ohm = 0.05/abs(i(va))
print r_ohm
.endc
.end
