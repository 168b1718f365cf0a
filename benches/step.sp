* gratia step: RGC loop stability of the main and replica TIA
* ============================================================================
*  step.sp    1 uA current steps into each TIA
* ============================================================================
.include ../cells/afe_core.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
*  Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd   0     {vdd}
vbs    vbs   0     {vdd}
ibias  vbs   ibias 10u
vlo    lo    0     0
vhi    hi    0     {vdd}

* ----------------------------------------------------------------------------
*  Steps, 100 ps edges
* ----------------------------------------------------------------------------
* The main step comes through the detector model, the replica step straight
* into INR beside its dummy detector.
iin    0     det   pwl(0 0 2n 0 2.1n 1u)
cdet   det   0     1p
rdet   det   in    100
iinr   0     inr   pwl(0 0 22n 0 22.1n 1u)

* ----------------------------------------------------------------------------
*  Analog chain, armed at code 36
* ----------------------------------------------------------------------------
xbias  vdd 0 ibias lo nsink pinv vload vclamp ntail icmp idac  bias
xafe   vdd 0 in inr vp vn nsink pinv vload vclamp ntail lo hi  afe_core
xcmp   vdd 0 vp vn icmp lo hi cmp                              comparator
xdac   vdd 0 inr idac lo lo lo hi hi hi hi hi lo lo lo hi lo lo  dac

.control
set wr_singlescale
set wr_vecnames
save xafe.outm xafe.outr
tran 20p 44n
let outm = v(xafe.outm)
let outr = v(xafe.outr)
wrdata step.dat outm outr
let t_main_ns = 2
let t_replica_ns = 22
let t_end_ns = 42
print t_main_ns t_replica_ns t_end_ns
.endc
.end
