* first cut of gm_ota: common mode after a 20 mV step of VCM at nominal bias
.param vcm=0.95 step=0.02
Vdd vdd 0 {vdd}
Ib vdd ib 5u
Vin in 0 {vcm}
Vcm vcm 0 dc {vcm} pulse({vcm} {vcm+step} 100n 1n 1n 1 2)
Xdut vdd 0 in in outp outn vcm ib gm_ota
Xcf outp outn sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5

.control
tran 0.1n 400n
let ocm = (v(outp)+v(outn))/2
meas tran ocm_high max ocm from=300n to=400n
meas tran ocm_low min ocm from=300n to=400n
let swing_mv = (ocm_high-ocm_low)*1000
print swing_mv
* period from two rising crossings of the mean
meas tran ocm_mean avg ocm from=300n to=400n
set middle = "$&ocm_mean"
meas tran first when ocm=$middle rise=1 td=300n
meas tran second when ocm=$middle rise=2 td=300n
let ring_mhz = 1e-6/(second-first)
print ring_mhz
.endc
.end
