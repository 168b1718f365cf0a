* gratia ac: detector current to comparator input and decision nodes
* ============================================================================
*  ac.sp    transimpedance and bandwidth of the analog chain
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
*  Detector model
* ----------------------------------------------------------------------------
iin    0     det   dc 0 ac 1
cdet   det   0     1p
rdet   det   in    100

* ----------------------------------------------------------------------------
*  Armed levels, code 36
* ----------------------------------------------------------------------------
vlo    lo    0     0
vhi    hi    0     {vdd}
xch    vdd 0 in inr ibias lo hi lo lo hi hi hi hi hi lo lo lo lo lo lo cmp stop channel

.control
set wr_singlescale
set wr_vecnames
op
ac dec 40 1meg 10g
let zt = mag(v(xch.vp) - v(xch.vn))
let ztia = mag(v(xch.xafe.outm))
let zdecision = mag(v(xch.xcmp.load_p) - v(xch.xcmp.load_n))
wrdata ac.dat zt ztia zdecision
.endc
.end
