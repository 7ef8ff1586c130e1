* a deck that uses a device model the kit does not have
Vd d 0 1
XM1 d d 0 0 sky130_fd_pr__nfet_nokit w=1 l=0.15
.control
op
.endc
.end
