* gm_ota common-mode loop: a 20 mV step of the reference at half, nominal and double bias
* The floating capacitor does not load the common mode, so the loop sees only the cell's own nodes.
* ibias comes from the cell's bias.spice.
.param vcm=0.95 step=0.02
.csparam ibias={ibias}
Vdd vdd 0 {vdd}
Ib vdd ib {ibias}
Vin in 0 {vcm}
Vcm vcm 0 dc {vcm} pulse({vcm} {vcm+step} 100n 1n 1n 1 2)
Xdut vdd 0 in in outp outn vcm ib gm_ota
Xcf outp outn sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5

.control
foreach scale 0.5 1 2
  let current = ibias*$scale
  alter ib dc = $&current
  tran 0.1n 400n
  let ocm = (v(outp)+v(outn))/2
  meas tran ocm_before find ocm at=99n
  meas tran ocm_after find ocm at=400n
  meas tran ocm_peak max ocm from=100n to=400n
  meas tran ocm_low min ocm from=100n to=400n
  let cm_overshoot_pct = 100*(ocm_peak-ocm_after)/(ocm_after-ocm_before)
  let cm_undershoot_mv = 1000*(ocm_before-ocm_low)
  * settled when the common mode stays within 2 % of the step from here on
  let error = abs(ocm-ocm_after)
  meas tran t_out when error=0.0004 fall=last
  let cm_settle_ns = (t_out-100n)*1e9
  print cm_overshoot_pct cm_undershoot_mv cm_settle_ns
end
.endc
.end
