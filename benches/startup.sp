* gratia startup: bias and TIA settling after power-down is released
* ============================================================================
*  startup.sp    power-up of the bias mirrors and both TIAs
* ============================================================================
.include ../cells/channel.spice
.include ../cells/afe_core.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
*  Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd   0     {vdd}
vbs    vbs   0     {vdd}
ibias  vbs   ibias 10u

* ----------------------------------------------------------------------------
*  Power-down released at 50 ns
* ----------------------------------------------------------------------------
* The DC value is the powered state, for the operating point printed first.
vpd    pdsrc 0     dc 0 pwl(0 {vdd} 50n {vdd} 50.3n 0)
rpd    pdsrc pd    50

* ----------------------------------------------------------------------------
*  Channel at the wake code 32, hysteresis off
* ----------------------------------------------------------------------------
iin    0     det   0
cdet   det   0     1p
rdet   det   in    100
vlo    lo    0     0
vhi    hi    0     {vdd}
xch    vdd 0 in ibias pd lo lo lo lo hi hi hi hi lo lo lo lo cmp stop channel

.control
set wr_singlescale
set wr_vecnames
op
let inverter_ua   = @m.xch.xafe.xmain.xni.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let m1_ua         = @m.xch.xafe.xmain.xm1.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let m1_gate_v     = v(xch.xafe.xmain.g1)
let in_v          = v(in)
let outm_v        = v(xch.xafe.outm)
let load_vsd_v    = v(vdd) - v(xch.xafe.outm)
let load_vov_v    = v(vdd) - v(xch.vload) - abs(@m.xch.xafe.xmain.xload.msky130_fd_pr__pfet_01v8_lvt[vth])
let load_vsd_over_vov = load_vsd_v/load_vov_v
let m1_margin_v   = @m.xch.xafe.xmain.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xch.xafe.xmain.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sink_margin_v = @m.xch.xafe.xmain.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.xch.xafe.xmain.xsink.msky130_fd_pr__nfet_01v8[vdsat]
let ni_margin_v   = @m.xch.xafe.xmain.xni.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xch.xafe.xmain.xni.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pi_margin_v   = abs(@m.xch.xafe.xmain.xpi.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xch.xafe.xmain.xpi.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_margin_v = @m.xch.xafe.xpost.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xch.xafe.xpost.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let pair_margin_v = @m.xch.xafe.xpost.xinp.msky130_fd_pr__nfet_01v8[vds] - @m.xch.xafe.xpost.xinp.msky130_fd_pr__nfet_01v8[vdsat]
print inverter_ua m1_ua m1_gate_v in_v outm_v load_vsd_v load_vov_v load_vsd_over_vov
print m1_margin_v sink_margin_v ni_margin_v pi_margin_v tail_margin_v pair_margin_v

save xch.nsink xch.pinv xch.vload xch.ntail xch.vclamp xch.xafe.outm xch.xafe.outr
tran 0.1n 800n
let nsink  = v(xch.nsink)
let pinv   = v(xch.pinv)
let vload  = v(xch.vload)
let ntail  = v(xch.ntail)
let vclamp = v(xch.vclamp)
let outm   = v(xch.xafe.outm)
let outr   = v(xch.xafe.outr)
wrdata startup.dat nsink pinv vload ntail vclamp outm outr
let t_release_ns = 50
print t_release_ns
.endc
.end
