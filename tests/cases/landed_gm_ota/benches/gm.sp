* gm_ota gm bench as of commit 61196aa, kept for the landed cell's tests at 5 uA
* gm_ota transconductance, leverage, output conductance and large-signal Gm
* Outputs are held at the common mode, so the currents in Vop and Von are the short-circuit outputs.
.param ibias=5u vcm=0.95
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

* leverage over the bias current, +-10 % about the nominal
alter ib dc = 4.5u
ac lin 1 1e5 1e5
let gm_low = real(i(von)-i(vop))
set gm_low = "$&gm_low"
alter ib dc = 5.5u
ac lin 1 1e5 1e5
let leverage = ln(real(i(von)-i(vop))/$gm_low)/ln(5.5/4.5)
print leverage

* Gm at half and double the nominal bias
alter ib dc = 2.5u
ac lin 1 1e5 1e5
let gm_half_us = real(i(von)-i(vop))*1e6
print gm_half_us
alter ib dc = 10u
ac lin 1 1e5 1e5
let gm_double_us = real(i(von)-i(vop))*1e6
print gm_double_us
alter ib dc = 5u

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
