* gm_ota transconductance, leverage, output conductance and large-signal Gm
* Outputs are held at the common mode, so the currents in Vop and Von are the short-circuit outputs.
* ibias, ibias_low, ibias_high, ibias_ff and swing come from the cell's bias.spice.
.param vcm=0.95
.csparam ibias={ibias}
.csparam ibias_low={ibias_low}
.csparam ibias_high={ibias_high}
.csparam ibias_ff={ibias_ff}
.csparam swing={swing}
Vdd vdd 0 {vdd}
Ib vdd ib {ibias}
Vcm vcm 0 {vcm}
Vid id 0 dc 0 ac 1
Eip inp vcm id 0 0.5
Ein inn vcm id 0 -0.5
Vod od 0 dc 0 ac 0
Eop outp_h vcm od 0 0.5
Eon outn_h vcm od 0 -0.5
Vop outp_h outp 0
Von outn_h outn 0
Xdut vdd 0 inp inn outp outn vcm ib gm_ota

.control
ac lin 1 1e5 1e5
let gm_us = real(i(von)-i(vop))*1e6
print gm_us
set gm_us = "$&gm_us"

* leverage over the bias current, +-10 % about the nominal and about each end of the trim
let current = ibias*0.9
alter ib dc = $&current
ac lin 1 1e5 1e5
let gm_below = real(i(von)-i(vop))
set gm_below = "$&gm_below"
let current = ibias*1.1
alter ib dc = $&current
ac lin 1 1e5 1e5
let leverage = ln(real(i(von)-i(vop))/$gm_below)/ln(1.1/0.9)
print leverage

let current = ibias_low*0.9
alter ib dc = $&current
ac lin 1 1e5 1e5
let gm_below = real(i(von)-i(vop))
set gm_below = "$&gm_below"
let current = ibias_low*1.1
alter ib dc = $&current
ac lin 1 1e5 1e5
let leverage_low = ln(real(i(von)-i(vop))/$gm_below)/ln(1.1/0.9)
print leverage_low

let current = ibias_high*0.9
alter ib dc = $&current
ac lin 1 1e5 1e5
let gm_below = real(i(von)-i(vop))
set gm_below = "$&gm_below"
let current = ibias_high*1.1
alter ib dc = $&current
ac lin 1 1e5 1e5
let leverage_high = ln(real(i(von)-i(vop))/$gm_below)/ln(1.1/0.9)
print leverage_high

* Gm at half and double the nominal bias
let current = ibias*0.5
alter ib dc = $&current
ac lin 1 1e5 1e5
let gm_half_us = real(i(von)-i(vop))*1e6
print gm_half_us
let current = ibias*2
alter ib dc = $&current
ac lin 1 1e5 1e5
let gm_double_us = real(i(von)-i(vop))*1e6
print gm_double_us

* incremental Gm at the first cut's swing, ff tuned bias, as a share of Gm at zero there
alter ib dc = $&ibias_ff
ac lin 1 1e5 1e5
let gm_ff = real(i(von)-i(vop))
set gm_ff = "$&gm_ff"
alter vid dc = $&swing
ac lin 1 1e5 1e5
let gm_swing_p = real(i(von)-i(vop))/$gm_ff
print gm_swing_p
let minus = -swing
alter vid dc = $&minus
ac lin 1 1e5 1e5
let gm_swing_m = real(i(von)-i(vop))/$gm_ff
print gm_swing_m
alter vid dc = 0
alter ib dc = $&ibias

* incremental Gm at a differential input offset, as a share of Gm at zero
alter vid dc = 0.05
ac lin 1 1e5 1e5
let gm_p50 = real(i(von)-i(vop))*1e6/$gm_us
print gm_p50
alter vid dc = -0.05
ac lin 1 1e5 1e5
let gm_m50 = real(i(von)-i(vop))*1e6/$gm_us
print gm_m50
alter vid dc = 0.15
ac lin 1 1e5 1e5
let gm_p150 = real(i(von)-i(vop))*1e6/$gm_us
print gm_p150
alter vid dc = -0.15
ac lin 1 1e5 1e5
let gm_m150 = real(i(von)-i(vop))*1e6/$gm_us
print gm_m150
alter vid dc = 0

* differential output conductance, input at rest
alter vid ac = 0
alter vod ac = 1
ac lin 1 1e5 1e5
let gout_us = real(i(vop)-i(von))*1e6
print gout_us
.endc
.end
