* ============================================================================
*  bias.spice    bias lines of the receiver channel
* ============================================================================
* Every line is the gate of a diode-connected copy of the devices that it
* feeds, so the blocks mirror by finger count. In power-down IBIAS is shunted
* to VSS, which gives the bench current a path, and every line goes to the
* rail that turns its devices off. VCLAMP goes to VSS, which leaves the clamp
* conducting so that a lit detector cannot pull IN above VDD.

.subckt bias VDD VSS IBIAS PD NSINK PINV VLOAD VCLAMP NTAIL ICMP IDAC

* ----------------------------------------------------------------------------
*  Reference
* ----------------------------------------------------------------------------
* 10 uA from the bench. The DAC LSB copies this diode, so it and its two
* copies are large, long devices at about 0.27 V of overdrive.
xnref  IBIAS IBIAS VSS VSS  sky130_fd_pr__nfet_01v8      w=4    l=4
+ ad=1.16  as=1.16  pd=8.58  ps=8.58

* PMOS reference
xnpr   PREF  IBIAS VSS VSS  sky130_fd_pr__nfet_01v8      w=4    l=4
+ ad=1.16  as=1.16  pd=8.58  ps=8.58
xpref  PREF  PREF  VDD VDD  sky130_fd_pr__pfet_01v8      w=2    l=1
+ ad=0.58  as=0.58  pd=4.58  ps=4.58

* unit NMOS reference of the sink mirrors, kept small so that it settles fast
xpn2   NREF  PREF  VDD VDD  sky130_fd_pr__pfet_01v8      w=2    l=1
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
xdn2   NREF  NREF  VSS VSS  sky130_fd_pr__nfet_01v8      w=1    l=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
*  TIA lines
* ----------------------------------------------------------------------------
* input sink diode, two unit fingers of the TIA sink at 20 uA, so the
* 1.5 pF of sink gates on NSINK settles within the wake wait
xpsk   NSINK PREF  VDD VDD  sky130_fd_pr__pfet_01v8      w=4    l=1
+ ad=1.16  as=1.16  pd=8.58  ps=8.58
xdsk   NSINK NSINK SKDEG VSS  sky130_fd_pr__nfet_01v8    w=3    l=2    nf=2
+ ad=0.44  as=0.87  pd=3.58  ps=7.16
* 15 times the sinks' degeneration, 5.9 kohm at tt, to keep the mirror ratio
xrsk   SKDEG VSS   VSS  sky130_fd_pr__res_high_po_0p35 l=5

* Booster PMOS diode, four unit fingers of its current source at 40 uA. The
* extra current slews the coupling capacitors of both TIAs at wake-up, which
* takes 150 ns at 10 uA.
xnpi   PINV  NREF  VSS VSS  sky130_fd_pr__nfet_01v8      w=4    l=1    nf=4
+ ad=0.58  as=0.87  pd=5.16  ps=7.74
xdpi   PINV  PINV  VDD VDD  sky130_fd_pr__pfet_01v8_lvt  w=16   l=0.7  nf=4
+ ad=2.32  as=3.48  pd=18.3  ps=27.5

* Diode-connected copy of the MOS load, two load fingers in series. Its
* overdrive is set by 10 uA, so the load resistance follows only the square
* root of the mobility.
xnld   VLOAD NREF  VSS VSS  sky130_fd_pr__nfet_01v8      w=1    l=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xdld1  VLOAD VLOAD LDMID VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xdld2  LDMID VLOAD VDD VDD  sky130_fd_pr__pfet_01v8_lvt  w=1    l=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
*  Clamp level
* ----------------------------------------------------------------------------
* CLA copies the quiescent IN (booster NMOS fingers at their current
* density), 7.9 kohm lifts CLB 0.36 V to 0.40 V above it, and a clamp replica
* of a seventh of its width drops VCLAMP one VSG below CLB. Both branches run
* at 50 uA, because the clamp's gate capacitance pulled a 10 uA line up with
* IN during a 2 mA return. That turned the clamp off, IN rose 1.2 V at
* ff_hot, and STOP was shorter than after 1 mA.
xpcl   CLB   PREF  VDD VDD  sky130_fd_pr__pfet_01v8      w=20   l=1    nf=5
+ ad=3.48  as=3.48  pd=25.7  ps=25.7
xrcl   CLB   CLA   VSS      sky130_fd_pr__res_high_po_0p35 l=7.9
xdcl   CLA   CLA   VSS VSS  sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.15 nf=5
+ ad=1.74  as=1.74  pd=13.7  ps=13.7
xrep   VCLAMP VCLAMP CLB VDD sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5  nf=5
+ ad=3.48  as=3.48  pd=25.7  ps=25.7
xncl   VCLAMP NREF VSS VSS  sky130_fd_pr__nfet_01v8      w=5    l=1    nf=5
+ ad=0.87  as=0.87  pd=7.74  ps=7.74

* ----------------------------------------------------------------------------
*  Postamp, comparator and DAC
* ----------------------------------------------------------------------------
* postamp tail diode, the unit finger of its tail
xptl   NTAIL PREF  VDD VDD  sky130_fd_pr__pfet_01v8      w=2    l=1
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
xdtl   NTAIL NTAIL VSS VSS  sky130_fd_pr__nfet_01v8      w=2    l=0.5
+ ad=0.58  as=0.58  pd=4.58  ps=4.58

* 20 uA into the comparator's own diode
xpcm   ICMP  PREF  VDD VDD  sky130_fd_pr__pfet_01v8      w=4    l=1
+ ad=1.16  as=1.16  pd=8.58  ps=8.58

* 10 uA out of the DAC's own diode, a copy of the reference diode itself
xndac  IDAC  IBIAS VSS VSS  sky130_fd_pr__nfet_01v8      w=4    l=4
+ ad=1.16  as=1.16  pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
*  Power-down
* ----------------------------------------------------------------------------
xpdbp  PDB   PD    VDD VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdbn  PDB   PD    VSS VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15
+ ad=0.15  as=0.15  pd=1.58  ps=1.58

* IBIAS shunt, a few mV at 10 uA
xsib   IBIAS PD    VSS VSS  sky130_fd_pr__nfet_01v8      w=2    l=0.15
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
xspr   PREF  PDB   VDD VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xsnr   NREF  PD    VSS VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xssk   NSINK PD    VSS VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xspi   PINV  PDB   VDD VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xsld   VLOAD PDB   VDD VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xstl   NTAIL PD    VSS VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xscl   VCLAMP PD   VSS VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
*  Line decoupling
* ----------------------------------------------------------------------------
* VLOAD is shared by both TIAs, so its noise is common and cancels in the
* postamp; the capacitor keeps the output swing from coupling into it
xcld   VLOAD VDD  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends bias
