* ============================================================================
*  tia.spice    inverter-feedback RGC transimpedance amplifier
* ============================================================================
* M1 sits in an isolated p-well (deep n-well) with its body on IN, which
* takes the body effect out of the gate stack IN + VGS(M1). Without it the
* inverter PMOS is left under 0.2 V at ss_cold and the booster loses its gain.

.subckt tia VDD VSS IN OUT NSINK PINV VLOAD PD HYST_EN

* ----------------------------------------------------------------------------
*  Common-gate input and MOS load
* ----------------------------------------------------------------------------
* 0.26 mA at tt, weak to moderate inversion for gm/Id near 17 at low VGS
xm1    OUT  G1    IN   IN   sky130_fd_pr__nfet_01v8_lvt  w=60   l=0.15 nf=12
+ ad=9.6   as=10.2  pd=75.6  ps=81.6
* Triode, 21 fingers matching the stacked diode copy that sets VLOAD. Its
* resistance mismatch times the M1 current is an input offset, so the
* fingers are 1 um by 1 um (low-VT PMOS mismatch is the kit's largest).
xload  OUT  VLOAD VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=21   l=1    nf=21
+ ad=3.05  as=3.34  pd=36.1  ps=39.4
* Input sink, 30 unit fingers of the NSINK diode, 0.26 mA at tt. About
* 400 ohm of degeneration (gm R near 0.6) cuts its noise current by a
* third. The
* resistor is square and 5.73 um wide, because the kit's poly head
* mismatch makes a short narrow one the largest offset of the channel.
xsink  IN   NSINK SDEG VSS  sky130_fd_pr__nfet_01v8      w=45   l=2    nf=30
+ ad=6.53  as=6.96  pd=53.7  ps=57.3
xrdeg  SDEG VSS   VSS  sky130_fd_pr__res_high_po_5p73 l=5.73

* ----------------------------------------------------------------------------
*  Booster inverter
* ----------------------------------------------------------------------------
* NMOS sets IN at its own VGS; wide, so IN stays near 0.65 V at ss_cold
xni    G1   IN    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=40   l=0.15 nf=8
+ ad=6.4   as=7.25  pd=50.3  ps=58.0
* 0.2 mA current source at DC, five times the PINV diode; long L cuts the
* DIBL loss at the 0.25 V of VSD left at ss_cold, where it still gives 150 uA
xpi    G1   PG    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=80   l=0.7  nf=20
+ ad=12.2  as=12.8  pd=90.3  ps=96.0
* PMOS gate follows IN above about 10 MHz, so both devices give gain
xcc    PG   IN    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 80 kohm in four units while armed. After an overload the coupling capacitor recharges
* through it, and that current enters IN like a return, so a high value
* keeps it under the threshold. The switch bypasses it while HYST_EN is
* low, so PG still settles within the wake wait.
xrb1   PINV PGA   VSS  sky130_fd_pr__res_high_po_0p35 l=19.5
xrb2   PGA  PGB   VSS  sky130_fd_pr__res_high_po_0p35 l=19.5
xrb3   PGB  PGC   VSS  sky130_fd_pr__res_high_po_0p35 l=19.5
xrb4   PGC  PG    VSS  sky130_fd_pr__res_high_po_0p35 l=19.5
xrbs   PG   HYST_EN PINV VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35
+ ad=0.44  as=0.44  pd=3.58  ps=3.58

* ----------------------------------------------------------------------------
*  Power-down
* ----------------------------------------------------------------------------
* the bias block cuts NSINK, PINV and VLOAD; this holds M1 off
xpd    G1   PD    VSS  VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
* input to VSS, so that IN and INR wake from the same level
xpdin  IN   PD    VSS  VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends tia
