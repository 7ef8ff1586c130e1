* gm_ota input-referred noise at 10 MHz as an integrator, split by device group
.param ibias=5u vcm=0.95
Vdd vdd 0 {vdd}
Ib vdd ib {ibias}
Vcm vcm 0 {vcm}
Vid id 0 dc 0 ac 1
Eip inp vcm id 0 0.5
Ein inn vcm id 0 -0.5
Xdut vdd 0 inp inn outp outn vcm ib gm_ota
Xcf outp outn sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5

.control
* the tuned code at ss carries about twice the tt tail current
foreach current 5u 10u
  alter ib dc = $current
  op
  let ibias_ua = $current*1e6
  print ibias_ua

  noise v(outp,outn) vid lin 1 10meg 10meg 1
  setplot noise1
  let gain = onoise_spectrum/inoise_spectrum
  let total = onoise_spectrum^2

  * device totals, squared at the output
  let pairs = onoise.m.xdut.xm1a.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xm1b.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xm2a.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xm2b.msky130_fd_pr__nfet_01v8^2
  let tails = onoise.m.xdut.xmta.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xmtb.msky130_fd_pr__nfet_01v8^2
  let fixed = onoise.m.xdut.xmpa.msky130_fd_pr__pfet_01v8^2 + onoise.m.xdut.xmpb.msky130_fd_pr__pfet_01v8^2
  let steered = onoise.m.xdut.xmpca.msky130_fd_pr__pfet_01v8^2 + onoise.m.xdut.xmpcb.msky130_fd_pr__pfet_01v8^2
  let resistor = onoise_r.xdut.xrs.x0.rbody^2 + onoise_r.xdut.xrs.x0.rhead^2
  let rest = onoise.m.xdut.xmb.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xmtf.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xmtca.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xmtcb.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xmpf.msky130_fd_pr__pfet_01v8^2 + onoise.m.xdut.xmpd.msky130_fd_pr__pfet_01v8^2 + onoise.m.xdut.xmc1.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xmc2.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xmc3.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xmc4.msky130_fd_pr__nfet_01v8^2

  * flicker part of each group
  let pairs_flicker = onoise.m.xdut.xm1a.msky130_fd_pr__nfet_01v8.1overf^2 + onoise.m.xdut.xm1b.msky130_fd_pr__nfet_01v8.1overf^2 + onoise.m.xdut.xm2a.msky130_fd_pr__nfet_01v8.1overf^2 + onoise.m.xdut.xm2b.msky130_fd_pr__nfet_01v8.1overf^2
  let tails_flicker = onoise.m.xdut.xmta.msky130_fd_pr__nfet_01v8.1overf^2 + onoise.m.xdut.xmtb.msky130_fd_pr__nfet_01v8.1overf^2
  let fixed_flicker = onoise.m.xdut.xmpa.msky130_fd_pr__pfet_01v8.1overf^2 + onoise.m.xdut.xmpb.msky130_fd_pr__pfet_01v8.1overf^2
  let steered_flicker = onoise.m.xdut.xmpca.msky130_fd_pr__pfet_01v8.1overf^2 + onoise.m.xdut.xmpcb.msky130_fd_pr__pfet_01v8.1overf^2
  let resistor_flicker = onoise_r.xdut.xrs.x0.rbody_1overf^2 + onoise_r.xdut.xrs.x0.rhead_1overf^2

  * input-referred, nV/rtHz
  let noise_nv = inoise_spectrum*1e9
  let pairs_nv = sqrt(pairs)/gain*1e9
  let tails_nv = sqrt(tails)/gain*1e9
  let fixed_nv = sqrt(fixed)/gain*1e9
  let steered_nv = sqrt(steered)/gain*1e9
  let resistor_nv = sqrt(resistor)/gain*1e9
  let rest_nv = sqrt(rest)/gain*1e9
  let pairs_flicker_nv = sqrt(pairs_flicker)/gain*1e9
  let tails_flicker_nv = sqrt(tails_flicker)/gain*1e9
  let fixed_flicker_nv = sqrt(fixed_flicker)/gain*1e9
  let steered_flicker_nv = sqrt(steered_flicker)/gain*1e9
  let resistor_flicker_nv = sqrt(resistor_flicker)/gain*1e9
  print noise_nv pairs_nv tails_nv fixed_nv steered_nv resistor_nv rest_nv
  print pairs_flicker_nv tails_flicker_nv fixed_flicker_nv steered_flicker_nv resistor_flicker_nv

  * share of the total power; what no group claims shows as unlisted
  let pairs_pct = 100*pairs/total
  let tails_pct = 100*tails/total
  let fixed_pct = 100*fixed/total
  let steered_pct = 100*steered/total
  let resistor_pct = 100*resistor/total
  let rest_pct = 100*rest/total
  let unlisted_pct = 100 - pairs_pct - tails_pct - fixed_pct - steered_pct - resistor_pct - rest_pct
  print pairs_pct tails_pct fixed_pct steered_pct resistor_pct rest_pct unlisted_pct

  * a second noise run leaves the first plot current, so drop it
  destroy all
end

.endc
.end
