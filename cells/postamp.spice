* ============================================================================
*  postamp.spice    resistor-loaded differential post-amplifier
* ============================================================================
* OUTP rises with INP, so it is taken from the drain of the INN device.

.subckt postamp VDD VSS INP INN OUTP OUTN NTAIL

* ----------------------------------------------------------------------------
*  Input pair
* ----------------------------------------------------------------------------
* 0.1 mA a side, L = 0.5 um and 8 um2 of gate a side, at a gain near 3.9.
* The pair alone gives 2.7 codes of dark trip code sigma at tt, a little
* more than both TIAs together (2.2 codes).
xinp   OUTN INP   TAIL VSS  sky130_fd_pr__nfet_01v8      w=16   l=0.5  nf=8
+ ad=2.32  as=2.90  pd=19.6  ps=24.5
xinn   OUTP INN   TAIL VSS  sky130_fd_pr__nfet_01v8      w=16   l=0.5  nf=8
+ ad=2.32  as=2.90  pd=19.6  ps=24.5

* ----------------------------------------------------------------------------
*  Loads and band limit
* ----------------------------------------------------------------------------
* 3.6 kohm. The kit's poly head mismatch gave 2.4 % a load at 0.35 um
* width, so the loads are 2.85 um wide.
xrp    VDD  OUTP  VSS  sky130_fd_pr__res_high_po_2p85 l=30.5
xrn    VDD  OUTN  VSS  sky130_fd_pr__res_high_po_2p85 l=30.5
* Band limit of the decision node with the comparator's input, which puts
* it near 330 MHz at tt on the schematic and 290 MHz drawn. Taken to VDD,
* so that supply ripple moves both outputs with their loads.
xcbp   VDD  OUTP  sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcbn   VDD  OUTN  sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* ----------------------------------------------------------------------------
*  Tail
* ----------------------------------------------------------------------------
* 20 unit fingers of the NTAIL diode, 0.2 mA
xtail  TAIL NTAIL VSS  VSS  sky130_fd_pr__nfet_01v8      w=40   l=0.5  nf=20
+ ad=5.8   as=6.38  pd=61.8  ps=68.0

.ends postamp
