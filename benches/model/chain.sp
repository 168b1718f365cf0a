* gratia model chain: whole channel, detector current to comparator input
* ============================================================================
*  chain.sp    transistor bandwidth beside the channel model
* ============================================================================
.include signoff.inc

* ----------------------------------------------------------------------------
*  Supplies, bias and detector model
* ----------------------------------------------------------------------------
vdd    vdd   0     {vdd}
vbs    vbs   0     {vdd}
ibias  vbs   ibias 10u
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
save xch.vp xch.vn
op
ac dec 40 1meg 10g
let zt = mag(v(xch.vp) - v(xch.vn))
wrdata chain.dat zt
.endc
.end
