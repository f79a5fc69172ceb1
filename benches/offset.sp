* offset.sp : closed-loop offset of the amplifier with bias, fast mode
.param fastsel=1
.include open_loop.spice

.control
op
let vos_mv = 1000*(v(outp)-v(outn))
print vos_mv
.endc
