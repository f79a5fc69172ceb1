* cm_slow.sp : common-mode loop margins and CM step, slow mode
.param fastsel=0 lowsel=0 step_at=1u
.include common_mode.spice

.control
set wr_singlescale
set wr_vecnames
* Loop gain T = (Tv Ti - 1) / (Tv + Ti + 2), from a voltage injection (Tv, the
* return ratio of the voltages) and a current injection (Ti, the current into
* the control node over the current into the gates) at the same point
alterparam inj1v = 1
reset
ac dec 40 10 1g
let tv = -v(c1)/v(g1)
alterparam inj1v = 0
alterparam inj1i = 1
reset
ac dec 40 10 1g
let ti = i(vi1)/(1-i(vi1))
let tv = ac1.tv
let loop1 = (tv*ti - 1)/(tv + ti + 2)
alterparam inj1i = 0
alterparam inj2v = 1
reset
ac dec 40 10 1g
let tv = -v(c2)/v(g2)
alterparam inj2v = 0
alterparam inj2i = 1
reset
ac dec 40 10 1g
let ti = i(vi2)/(1-i(vi2))
let tv = ac3.tv
let loop2       = (tv*ti - 1)/(tv + ti + 2)
let loop2_mag   = db(loop2)
let loop2_phase = 180/pi*cph(loop2)
let loop1_mag   = db(ac2.loop1)
let loop1_phase = 180/pi*cph(ac2.loop1)
wrdata cm_ac.txt loop1_mag loop1_phase loop2_mag loop2_phase
alterparam inj2i = 0
reset
tran 1n 16u
let out_cm  = (v(outp)+v(outn))/2
let cm_step = v(cm_step)
wrdata cm_step.txt out_cm cm_step
.endc
