* cm_slow.sp : common-mode loop margins and CM step, slow mode
.param fastsel=0 step_at=1u
.include common_mode.spice

.control
set wr_singlescale
set wr_vecnames
alterparam break1 = 1
reset
ac dec 40 10 1g
let loop1_mag   = db(-v(c1)/v(g1))
let loop1_phase = 180/pi*cph(-v(c1)/v(g1))
alterparam break1 = 0
alterparam break2 = 1
reset
ac dec 40 10 1g
let loop2_mag   = db(-v(c2)/v(g2))
let loop2_phase = 180/pi*cph(-v(c2)/v(g2))
let loop1_mag   = ac1.loop1_mag
let loop1_phase = ac1.loop1_phase
wrdata cm_ac.txt loop1_mag loop1_phase loop2_mag loop2_phase
alterparam break2 = 0
reset
tran 1n 16u
let out_cm  = (v(outp)+v(outn))/2
let cm_step = v(cm_step)
wrdata cm_step.txt out_cm cm_step
.endc
