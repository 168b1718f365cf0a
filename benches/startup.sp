* gratia startup: bias, DAC and TIA settling after power-down is released
* ============================================================================
*  startup.sp    power-up of every bias line and both TIAs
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
vpd    pdsrc 0     pwl(0 {vdd} 50n {vdd} 50.3n 0)
rpd    pdsrc pd    50

* ----------------------------------------------------------------------------
*  Channel at the wake code 32, hysteresis off
* ----------------------------------------------------------------------------
iin    0     det   0
cdet   det   0     1p
rdet   det   in    100
vlo    lo    0     0
vhi    hi    0     {vdd}
xch    vdd 0 in inr ibias pd lo lo lo lo hi hi hi hi lo lo lo lo lo lo cmp stop channel

.control
set wr_singlescale
set wr_vecnames
save in inr xch.nsink xch.pinv xch.vload xch.ntail xch.vclamp xch.icmp xch.idac xch.xdac.ngate xch.xafe.outm xch.xafe.outr
tran 0.5n 800n
let nsink  = v(xch.nsink)
let pinv   = v(xch.pinv)
let vload  = v(xch.vload)
let ntail  = v(xch.ntail)
let vclamp = v(xch.vclamp)
let icmp   = v(xch.icmp)
let idac   = v(xch.idac)
let ngate  = v(xch.xdac.ngate)
let outm   = v(xch.xafe.outm)
let outr   = v(xch.xafe.outr)
wrdata startup.dat nsink pinv vload ntail vclamp icmp idac ngate outm outr in inr
let t_release_ns = 50
print t_release_ns
.endc
.end
