* gm_ota power-up from 0 V with every node discharged, fast and slow supply ramps
* The bias current ramps with the supply, as it would from an on-chip reference.
* ibias comes from the cell's bias.spice.
.param vcm=0.95 ramp=1u
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Bib vdd ib i = {ibias}*min(max(v(vdd),0),{vdd})/{vdd}
Vcm vcm 0 dc {vcm}
Xdut vdd 0 vcm vcm outp outn vcm ib gm_ota
Xcf outp outn sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5

.control
op
let ocm_op = (v(outp)+v(outn))/2
set ocm_op = "$&ocm_op"
* settled once the common mode stays within 5 mV of the operating point
alterparam ramp = 10n
reset
tran 1n 20u uic
let ocm = (v(outp)+v(outn))/2
let error = abs(ocm-$ocm_op)
meas tran t_in when error=0.005 fall=last
let powerup_fast_us = t_in*1e6
print powerup_fast_us

alterparam ramp = 10u
reset
tran 1n 20u uic
let ocm = (v(outp)+v(outn))/2
let error = abs(ocm-$ocm_op)
meas tran t_in when error=0.005 fall=last
let powerup_slow_us = t_in*1e6
print powerup_slow_us
.endc
.end
