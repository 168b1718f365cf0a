* ============================================================================
*  postamp.spice    resistor-loaded differential post-amplifier
* ============================================================================
* OUTP rises with INP, so it is taken from the drain of the INN device.

.subckt postamp VDD VSS INP INN OUTP OUTN NTAIL

* ----------------------------------------------------------------------------
*  Input pair
* ----------------------------------------------------------------------------
* 0.1 mA a side, gm near 1 mS for a gain of 3
xinp   OUTN INP   TAIL VSS  sky130_fd_pr__nfet_01v8      w=8    l=0.15 nf=4
+ ad=1.16  as=1.74  pd=10.3  ps=15.5
xinn   OUTP INN   TAIL VSS  sky130_fd_pr__nfet_01v8      w=8    l=0.15 nf=4
+ ad=1.16  as=1.74  pd=10.3  ps=15.5

* ----------------------------------------------------------------------------
*  Loads
* ----------------------------------------------------------------------------
* 3 kohm, so the outputs sit 0.3 V under VDD
xrp    VDD  OUTP  VSS  sky130_fd_pr__res_high_po_0p35 l=2.7
xrn    VDD  OUTN  VSS  sky130_fd_pr__res_high_po_0p35 l=2.7

* ----------------------------------------------------------------------------
*  Tail
* ----------------------------------------------------------------------------
* 20 unit fingers of the NTAIL diode, 0.2 mA
xtail  TAIL NTAIL VSS  VSS  sky130_fd_pr__nfet_01v8      w=40   l=0.5  nf=20
+ ad=5.8   as=6.38  pd=61.8  ps=68.0

.ends postamp
