* gratia noise: input-referred noise at the comparator input and decision nodes
* ============================================================================
*  noise.sp    input-referred noise from .noise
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
noise v(xch.vp, xch.vn) iin dec 40 1meg 300meg
setplot noise1
let density = inoise_spectrum
wrdata noise.dat density

* comparator first-stage loads, wide band
noise v(xch.xcmp.load_p, xch.xcmp.load_n) iin dec 40 1meg 3.2g
setplot noise3
let onoise = onoise_spectrum
let inoise = inoise_spectrum
wrdata decision.dat onoise inoise
.endc
.end
