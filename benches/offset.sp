* offset.sp : closed-loop offset of the amplifier with bias, fast mode
.param fastsel=1 lowsel=0
.include open_loop.spice
.include ../cells/ota.spice
XOTA vdd 0 vip vin outp outn vbn vbp vbpc vbnc vref1 vtri vrz lowb vcm preset bias_en ota

* Differential unity feedback closed at DC by a short across each 10 MOhm.
* Without it the operating point of some mismatch samples fell back to
* ngspice's transient search and stopped with the 1 F coupled nodes where they
* started.
VFBP outp fbn 0
VFBN outn fbp 0

.control
op
let vos_mv = 1000*(v(outp)-v(outn))
print vos_mv
.endc
