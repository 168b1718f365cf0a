* gratia core: detector current to post-amplifier output, drawn core alone
* ============================================================================
*  core.sp    bandwidth of the extracted analog core
* ============================================================================
.include ../cells/bias.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
*  Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd   0     {vdd}
vbs    vbs   0     {vdd}
ibias  vbs   ibias 10u
xbias  vdd 0 ibias 0 nsink pinv vload vclamp ntail icmp vdd  bias

* ----------------------------------------------------------------------------
*  Detector model
* ----------------------------------------------------------------------------
iin    0     det   dc 0 ac 1
cdet   det   0     1p
rdet   det   in    100

* ----------------------------------------------------------------------------
*  Core
* ----------------------------------------------------------------------------
xafe   vdd 0 in inr vp vn nsink pinv vload vclamp ntail 0 vdd  afe_core

* ----------------------------------------------------------------------------
*  Comparator input stage as load
* ----------------------------------------------------------------------------
* The comparator's pair, tails and degeneration, fed from ICMP as in the
* comparator. The drains go to VDD in place of the diode loads.
xcref  icmp  icmp  0     0    sky130_fd_pr__nfet_01v8  w=8   l=2
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xctlp  srcp  icmp  0     0    sky130_fd_pr__nfet_01v8  w=16  l=2
+ ad=4.64  as=4.64  pd=32.58  ps=32.58
xctln  srcn  icmp  0     0    sky130_fd_pr__nfet_01v8  w=16  l=2
+ ad=4.64  as=4.64  pd=32.58  ps=32.58
xcdeg  srcp  srcn  0          sky130_fd_pr__res_high_po_0p69 l=2.8
xcinp  vdd   vp    srcp  0    sky130_fd_pr__nfet_01v8  w=12  l=0.3
+ ad=3.48  as=3.48  pd=24.58  ps=24.58
xcinn  vdd   vn    srcn  0    sky130_fd_pr__nfet_01v8  w=12  l=0.3
+ ad=3.48  as=3.48  pd=24.58  ps=24.58

.control
set wr_singlescale
set wr_vecnames
op
ac dec 40 1meg 10g
let zt = mag(v(vp) - v(vn))
wrdata core.dat zt
.endc
.end
