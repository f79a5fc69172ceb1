* class_ab.sp : second-stage currents through the 0.8 V step, fast mode, core schematic
.param per=1u fastsel=1 lowsel=0
.include ota_schematic.spice
.include testbench.spice

* The core's extraction names no device, so this bench places the core's
* schematic (ota_schematic.spice) and reads the second stage's drain currents.
* The input steps by 0.8 V four cycles after ready, so the currents at rest
* are read over the period before.

VSUP  vdd        0 {vdd}
VCLK  clk_drive  0 pulse(0 {vdd} 0 1n 1n {per/2-1n} {per})
VFAST fast_drive 0 {fastsel*vdd}
VLOW  low_drive  0 {lowsel*vdd}
VEN   en_drive   0 pwl(0 0 {0.2*per} 0 {0.2*per+2n} {vdd})
VIN   in_diff    0 pwl(0 0 {4.75*per} 0 {4.75*per+2n} 0.8 {5.75*per} 0.8
+                     {5.75*per+2n} -0.8 {6.75*per} -0.8 {6.75*per+2n} 0.8
+                     {7.75*per} 0.8 {7.75*per+2n} 0)

.option reltol=1e-4
.tran 2n {8.1*per}
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(in_diff) v(clk) v(ready)
save @m.xdut.xota.x2.xmpa.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.x2.xmpb.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xota.x2.xmma.msky130_fd_pr__nfet_01v8[id] @m.xdut.xota.x2.xmmb.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xota.x2.xmda.msky130_fd_pr__nfet_01v8[id] @m.xdut.xota.x2.xmdb.msky130_fd_pr__nfet_01v8[id]
run
let out_diff = v(outp)-v(outn)
let in_diff  = v(in_diff)
let clk      = v(clk)
let ready    = v(ready)

* Pull-ups, mirrors and common-mode sinks; id is positive for the PMOS too
let pullup_p = @m.xdut.xota.x2.xmpa.msky130_fd_pr__pfet_01v8[id]
let pullup_n = @m.xdut.xota.x2.xmpb.msky130_fd_pr__pfet_01v8[id]
let mirror_p = @m.xdut.xota.x2.xmma.msky130_fd_pr__nfet_01v8[id]
let mirror_n = @m.xdut.xota.x2.xmmb.msky130_fd_pr__nfet_01v8[id]
let sink_p   = @m.xdut.xota.x2.xmda.msky130_fd_pr__nfet_01v8[id]
let sink_n   = @m.xdut.xota.x2.xmdb.msky130_fd_pr__nfet_01v8[id]
wrdata class_ab.txt out_diff in_diff clk ready pullup_p pullup_n mirror_p mirror_n sink_p sink_n
.endc
