* gratia model core: drawn core alone, read at OUTM, OUTR, VP and VN
* ============================================================================
*  core.sp    core block run for the channel model
* ============================================================================
.include signoff.inc

* ----------------------------------------------------------------------------
*  Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd   0     {vdd}
vbs    vbs   0     {vdd}
ibias  vbs   ibias 10u
xbias  vdd 0 ibias 0 nsink pinv vload vclamp ntail icmp idac  bias

* ----------------------------------------------------------------------------
*  Detector model, replica input and output probe
* ----------------------------------------------------------------------------
iin    0     det   dc 0 ac 1
cdet   det   0     1p
rdet   det   in    100
iinr   0     inr   dc 0 ac 0
iout   vn    vp    dc 0 ac 0

* ----------------------------------------------------------------------------
*  Core
* ----------------------------------------------------------------------------
xafe   vdd 0 in inr vp vn nsink pinv vload vclamp ntail 0 vdd  afe_core

.control
set wr_singlescale
set wr_vecnames
op
let vp_v = v(vp)
let vn_v = v(vn)
let in_v = v(in)
let inr_v = v(inr)
print vp_v vn_v in_v inr_v

* main input
ac dec 40 1meg 10g
let det_re = real(v(det))
let det_im = imag(v(det))
let in_re = real(v(in))
let in_im = imag(v(in))
let outm_re = real(v(xafe.outm))
let outm_im = imag(v(xafe.outm))
let outr_re = real(v(xafe.outr))
let outr_im = imag(v(xafe.outr))
let vd_re = real(v(vp) - v(vn))
let vd_im = imag(v(vp) - v(vn))
wrdata main.dat det_re det_im in_re in_im outm_re outm_im outr_re outr_im vd_re vd_im

* replica input
alter iin ac = 0
alter iinr ac = 1
ac dec 40 1meg 10g
let vd_re = real(v(vp) - v(vn))
let vd_im = imag(v(vp) - v(vn))
wrdata replica.dat vd_re vd_im

* output impedance, 1 A from VN into VP
alter iinr ac = 0
alter iout ac = 1
ac dec 40 1meg 10g
let zd_re = real(v(vp) - v(vn))
let zd_im = imag(v(vp) - v(vn))
wrdata output.dat zd_re zd_im

* input-referred noise
alter iout ac = 0
alter iin ac = 1
noise v(vp, vn) iin dec 40 1meg 300meg
setplot previous
let density = inoise_spectrum
wrdata noise.dat density
.endc
.end
