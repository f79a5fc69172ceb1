* op_slow.sp : operating point of the core's schematic, slow mode
.param fastsel=0 lowsel=0
.include open_loop.spice
.include ../cells/first_stage.spice

* The extraction holds capacitance only and leaves the DC point where the
* schematic puts it, so the margins are read from the core's own schematic.
X1    vdd 0 vip vin o1p o1n vbn vbp vbpc vbnc vc1 tails first_stage
X2    vdd 0 o1p o1n outp outn vtri vrz lowb vc2 bias_en second_stage
XCM1  vdd 0 o1p o1n vref1 vbp vc1 preset cmfb1
XCM2  vdd 0 outp outn vcm vbn vbp vc2 preset cmfb2
VTAIL tails 0 0

.control
op
foreach dev x1.xm0 x1.xm1a x1.xm1b x1.xm4a x1.xm4b x1.xm5a x1.xm5b x2.xmca x2.xmcb x2.xmma x2.xmmb x2.xmda x2.xmdb
  let vds   = @m.{$dev}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  echo "$dev $&vds $&vdsat" >> margins.txt
end
foreach dev x1.xm2a x1.xm2b x1.xm3a x1.xm3b x2.xmpa x2.xmpb x2.xmsa x2.xmsb
  let vds   = @m.{$dev}.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  echo "$dev $&vds $&vdsat" >> margins.txt
end
* The mirror's share of the quiescent pull-down current of each side
let mirror_share_pct = 100*@m.x2.xmma.msky130_fd_pr__nfet_01v8[id]/(@m.x2.xmma.msky130_fd_pr__nfet_01v8[id]+@m.x2.xmda.msky130_fd_pr__nfet_01v8[id])
print mirror_share_pct
let mirror_share_pct = 100*@m.x2.xmmb.msky130_fd_pr__nfet_01v8[id]/(@m.x2.xmmb.msky130_fd_pr__nfet_01v8[id]+@m.x2.xmdb.msky130_fd_pr__nfet_01v8[id])
print mirror_share_pct
.endc
