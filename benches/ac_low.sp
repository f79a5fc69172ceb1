* ac_low.sp : open-loop gain and phase margin, low-power mode
.param fastsel=0 lowsel=1
.include open_loop.spice
.include ../cells/ota.spice
XOTA vdd 0 vip vin outp outn vbn vbp vbpc vbnc vref1 vtri vrz lowb vcm preset bias_en ota

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1 10g
let gain_mag   = db(v(outp)-v(outn))
let gain_phase = 180/pi*cph(v(outp)-v(outn))
let mirror_mag = db(i(vhp))
wrdata ac.txt gain_mag gain_phase mirror_mag
.endc
