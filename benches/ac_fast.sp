* ac_fast.sp : open-loop gain and phase margin, fast mode
.param fastsel=1
.include open_loop.spice

.control
set wr_singlescale
set wr_vecnames
op
foreach dev x1.xm0 x1.xm1a x1.xm1b x1.xm4a x1.xm4b x1.xm5a x1.xm5b x2.xmca x2.xmcb x2.xmma x2.xmmb x2.xmda x2.xmdb
  let vds   = @m.xota.xcore.{$dev}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xota.xcore.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  echo "$dev $&vds $&vdsat" >> margins.txt
end
foreach dev x1.xm2a x1.xm2b x1.xm3a x1.xm3b x2.xmpa x2.xmpb x2.xmsa x2.xmsb
  let vds   = @m.xota.xcore.{$dev}.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xota.xcore.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  echo "$dev $&vds $&vdsat" >> margins.txt
end
* The mirror's share of the quiescent pull-down current of each side
let mirror_share_pct = 100*@m.xota.xcore.x2.xmma.msky130_fd_pr__nfet_01v8[id]/(@m.xota.xcore.x2.xmma.msky130_fd_pr__nfet_01v8[id]+@m.xota.xcore.x2.xmda.msky130_fd_pr__nfet_01v8[id])
print mirror_share_pct
let mirror_share_pct = 100*@m.xota.xcore.x2.xmmb.msky130_fd_pr__nfet_01v8[id]/(@m.xota.xcore.x2.xmmb.msky130_fd_pr__nfet_01v8[id]+@m.xota.xcore.x2.xmdb.msky130_fd_pr__nfet_01v8[id])
print mirror_share_pct
ac dec 40 1 10g
let gain_mag   = db(v(outp)-v(outn))
let gain_phase = 180/pi*cph(v(outp)-v(outn))
let mirror_mag = db(i(vhp))
wrdata ac.txt gain_mag gain_phase mirror_mag
.endc
