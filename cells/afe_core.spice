* ============================================================================
*  afe_core.spice    main and replica TIA, clamp and postamp
* ============================================================================
* The replica sees the same source impedance as the main TIA through its
* dummy detector, and the DAC and pedestal act on INR.

.subckt afe_core VDD VSS IN INR VP VN NSINK PINV VLOAD VCLAMP NTAIL PD HYST_EN

* ----------------------------------------------------------------------------
*  TIAs
* ----------------------------------------------------------------------------
xmain  VDD VSS IN   OUTM NSINK PINV VLOAD PD HYST_EN  tia
xrepl  VDD VSS INR  OUTR NSINK PINV VLOAD PD HYST_EN  tia

* ----------------------------------------------------------------------------
*  Dummy detector
* ----------------------------------------------------------------------------
* 1 pF behind 100 ohm, as the detector model at IN
xrdd   INR  DDET VSS  sky130_fd_pr__res_high_po_5p73 l=0.51
xcdd   DDET VSS  sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ----------------------------------------------------------------------------
*  Clamp and postamp
* ----------------------------------------------------------------------------
xclamp VDD VSS IN VCLAMP  clamp
xpost  VDD VSS OUTM OUTR VP VN NTAIL  postamp

.ends afe_core
