* ============================================================================
*  clamp.spice    input overload clamp
* ============================================================================

.subckt clamp VDD VSS IN VCLAMP

* 7 times the bias replica, so 0.35 mA flows once IN is about 0.4 V over its
* quiescent level. L of 0.5 um holds the leakage at rest under 0.4 uA at
* ff_hot. VCLAMP sits at VSS in power-down, which holds IN near 1 V under a
* 2 mA return while the detector stays lit.
xclamp VSS  VCLAMP IN   VDD  sky130_fd_pr__pfet_01v8_lvt  w=140  l=0.5  nf=14
+ ad=20.3  as=23.2  pd=183.0 ps=209.0

.ends clamp
