* gm_ota Gm, supply current and the INP side's gm and gmbs over a DC sweep of the bias current
* Outputs are held at the common mode as in benches/gm_ota/gm.sp. ngspice reports a resistor's
* value before its temperature coefficients, so Rs is read from a probe: the cell's degeneration
* (res_high_po_0p35, l = 2.73) on its own with 10 mV across it.
.param ibias=5u vcm=0.95
Vdd vdd 0 {vdd}
Ib vdd ib {ibias}
Vcm vcm 0 {vcm}
Vid id 0 dc 0 ac 1
Eip inp vcm id 0 0.5
Ein inn vcm id 0 -0.5
Eop heldp vcm 0 0 0
Eon heldn vcm 0 0 0
Vop heldp outp 0
Von heldn outn 0
Xdut vdd 0 inp inn outp outn vcm ib gm_ota

* degeneration probe
Vprobe probe 0 dc 0.01
Xrprobe probe 0 0 sky130_fd_pr__res_high_po_0p35 l=2.73

.control
op
let rs_ohm = -0.01/i(vprobe)
print rs_ohm

foreach current 2u 2.23u 2.49u 2.78u 3.1u 3.46u 3.86u 4.3u 4.8u 5.36u 5.98u 6.67u 7.44u 8.3u 9.26u 10.3u 11.5u 12.9u 14.3u 16u
  alter ib dc = $current
  op
  let ibias_ua = @ib[dc]*1e6
  let idd_ua = -i(vdd)*1e6
  let side_gm_us = (@m.xdut.xm1a.msky130_fd_pr__nfet_01v8[gm]+@m.xdut.xm1b.msky130_fd_pr__nfet_01v8[gm])*1e6
  let side_gmb_us = (@m.xdut.xm1a.msky130_fd_pr__nfet_01v8[gmbs]+@m.xdut.xm1b.msky130_fd_pr__nfet_01v8[gmbs])*1e6
  let tail_ua = @m.xdut.xmta.msky130_fd_pr__nfet_01v8[id]*1e6
  print ibias_ua idd_ua side_gm_us side_gmb_us tail_ua
  ac lin 1 1e5 1e5
  let gm_us = real(i(von)-i(vop))*1e6
  print gm_us
end
.endc
.end
