* gratia tia_op: operating point of the TIA and postamp, on the TIA schematic
* ============================================================================
*  tia_op.sp    device currents and saturation margins
* ============================================================================
* Device probes need the schematic's own device names, so the blocks are
* instantiated here one by one rather than through afe_core.
.include ../cells/tia.spice
.include ../cells/clamp.spice
.include ../cells/postamp.spice
.include ../cells/bias.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
*  Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd   0     {vdd}
vbs    vbs   0     {vdd}
ibias  vbs   ibias 10u
vlo    lo    0     0

* ----------------------------------------------------------------------------
*  Dark detector and dummy detector
* ----------------------------------------------------------------------------
iin    0     det   0
cdet   det   0     1p
rdet   det   in    100
xrdd   inr   ddet  0  sky130_fd_pr__res_high_po_5p73 l=0.5
xcdd   ddet  0     sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ----------------------------------------------------------------------------
*  Blocks, powered
* ----------------------------------------------------------------------------
xbias  vdd 0 ibias lo nsink pinv vload vclamp ntail icmp idac  bias
xmain  vdd 0 in  outm nsink pinv vload lo vdd                  tia
xrepl  vdd 0 inr outr nsink pinv vload lo vdd                  tia
xclamp vdd 0 in vclamp                                         clamp
xpost  vdd 0 outm outr vp vn ntail                             postamp

.control
op
let inverter_ua   = @m.xmain.xni.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let m1_ua         = @m.xmain.xm1.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let m1_gate_v     = v(xmain.g1)
let in_v          = v(in)
let outm_v        = v(outm)
let load_vsd_v    = v(vdd) - v(outm)
let load_vov_v    = v(vdd) - v(vload) - abs(@m.xmain.xload.msky130_fd_pr__pfet_01v8_lvt[vth])
let load_vsd_over_vov = load_vsd_v/load_vov_v
let m1_margin_v   = @m.xmain.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xmain.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sink_margin_v = @m.xmain.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.xmain.xsink.msky130_fd_pr__nfet_01v8[vdsat]
let ni_margin_v   = @m.xmain.xni.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xmain.xni.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pi_margin_v   = abs(@m.xmain.xpi.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmain.xpi.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_margin_v = @m.xpost.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xpost.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let pair_margin_v = @m.xpost.xinp.msky130_fd_pr__nfet_01v8[vds] - @m.xpost.xinp.msky130_fd_pr__nfet_01v8[vdsat]
print inverter_ua m1_ua m1_gate_v in_v outm_v load_vsd_v load_vov_v load_vsd_over_vov
print m1_margin_v sink_margin_v ni_margin_v pi_margin_v tail_margin_v pair_margin_v
.endc
.end
