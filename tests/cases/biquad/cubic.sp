* behavioural gm-C bandpass biquad, cubic transconductors i = Gm (v - c3 v^3), for a transient at f0
* The test puts the .param lines after this title line.

* balanced sine input, v(inp,inn) = v(in)
Vin in 0 dc 0 sin(0 {v_peak} {f_drive})
Einp inp 0 in 0 0.5
Einn inn 0 in 0 -0.5

* Gm_in: input into A
Bin_p 0 ap i={gm_in/2}*(v(inp,inn)-{c3_in}*v(inp,inn)^3)
Bin_n an 0 i={gm_in/2}*(v(inp,inn)-{c3_in}*v(inp,inn)^3)

* Gm_q: A into A, damping
Bq_p ap 0 i={gm_q/2}*(v(ap,an)-{c3_q}*v(ap,an)^3)
Bq_n 0 an i={gm_q/2}*(v(ap,an)-{c3_q}*v(ap,an)^3)

* Gm_1: A into B
B1_p 0 bp i={gm_1/2}*(v(ap,an)-{c3_1}*v(ap,an)^3)
B1_n bn 0 i={gm_1/2}*(v(ap,an)-{c3_1}*v(ap,an)^3)

* Gm_fb: B into A, inverted
Bfb_p ap 0 i={gm_fb/2}*(v(bp,bn)-{c3_fb}*v(bp,bn)^3)
Bfb_n 0 an i={gm_fb/2}*(v(bp,bn)-{c3_fb}*v(bp,bn)^3)

* node capacitors
Ca ap an {c_a_float}
Ca_p ap 0 {c_a_ground}
Ca_n an 0 {c_a_ground}
Cb bp bn {c_b_float}

* Common-mode hold: each line takes gcm times the node's common mode, so the
* differential current is zero and the nodes get a dc path.
.param gcm=1m
Gcma_pp ap 0 ap 0 {gcm/2}
Gcma_pn ap 0 an 0 {gcm/2}
Gcma_np an 0 ap 0 {gcm/2}
Gcma_nn an 0 an 0 {gcm/2}
Gcmb_pp bp 0 bp 0 {gcm/2}
Gcmb_pn bp 0 bn 0 {gcm/2}
Gcmb_np bn 0 bp 0 {gcm/2}
Gcmb_nn bn 0 bn 0 {gcm/2}

.csparam t_step={t_step}
.csparam t_stop={t_stop}

.control
tran $&t_step $&t_stop 0 $&t_step
let out = v(ap,an)
wrdata tran.txt out
.endc
.end
