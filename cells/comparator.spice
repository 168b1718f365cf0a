* ============================================================================
*  comparator.spice    continuous-time comparator with hysteresis
* ============================================================================

.subckt comparator VDD VSS VP VN ICMP PD HYST_EN CMP

* ----------------------------------------------------------------------------
*  Bias and input stage
* ----------------------------------------------------------------------------

* bias mirror
xbias        ICMP        ICMP      VSS          VSS  sky130_fd_pr__nfet_01v8        w=8     l=2     ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 18 uA reference at tt
xbias_off    ICMP        PD        VSS          VSS  sky130_fd_pr__nfet_01v8        w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42
xtail_p      source_p    ICMP      VSS          VSS  sky130_fd_pr__nfet_01v8        w=16    l=2     ad=4.64  as=4.64  pd=32.58  ps=32.58  $ 36 uA at tt
xtail_n      source_n    ICMP      VSS          VSS  sky130_fd_pr__nfet_01v8        w=16    l=2     ad=4.64  as=4.64  pd=32.58  ps=32.58  $ 36 uA at tt

* degenerated pair
xdegen       source_p    source_n  VSS               sky130_fd_pr__res_high_po_0p69 l=1.9                                                 $ sets the hysteresis with xhyst
xinput_p     load_p      VP        source_p     VSS  sky130_fd_pr__nfet_01v8        w=12    l=0.3   ad=3.48  as=3.48  pd=24.58  ps=24.58  $ 24 fF to 27 fF at the pin
xinput_n     load_n      VN        source_n     VSS  sky130_fd_pr__nfet_01v8        w=12    l=0.3   ad=3.48  as=3.48  pd=24.58  ps=24.58  $ 24 fF to 27 fF at the pin

* The loads are short for speed, and no shorter, because the comparator's
* offset grows as their length falls. Their W/L keeps the input pair
* saturated at ss_cold.
xload_p      load_p      load_p    VDD          VDD  sky130_fd_pr__pfet_01v8_lvt    w=6.4   l=0.8   ad=1.86  as=1.86  pd=13.38  ps=13.38  $ 40 uA at tt
xload_n      load_n      load_n    VDD          VDD  sky130_fd_pr__pfet_01v8_lvt    w=6.4   l=0.8   ad=1.86  as=1.86  pd=13.38  ps=13.38  $ 40 uA at tt

* ----------------------------------------------------------------------------
*  Band limit
* ----------------------------------------------------------------------------

* The load nodes sit between 0.6 V (ss_cold) and 1.25 V (ff_hot), so each
* capacitor is connected through a full transmission gate. Switching on the
* gate side leaves only junctions on the load node once released. The gates
* are kept small because their junctions load the first stage while released.
xen_inv_n    hyst_en_b   HYST_EN   VSS          VSS  sky130_fd_pr__nfet_01v8        w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42
xen_inv_p    hyst_en_b   HYST_EN   VDD          VDD  sky130_fd_pr__pfet_01v8        w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26   ps=2.26
xpass_np     load_p      hyst_en_b cap_p        VSS  sky130_fd_pr__nfet_01v8        w=8     l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
xpass_pp     load_p      HYST_EN   cap_p        VDD  sky130_fd_pr__pfet_01v8_lvt    w=10    l=0.35  ad=2.90  as=2.90  pd=20.58  ps=20.58
xpass_nn     load_n      hyst_en_b cap_n        VSS  sky130_fd_pr__nfet_01v8        w=8     l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
xpass_pn     load_n      HYST_EN   cap_n        VDD  sky130_fd_pr__pfet_01v8_lvt    w=10    l=0.35  ad=2.90  as=2.90  pd=20.58  ps=20.58
xcap_p       VDD         cap_p     VDD          VDD  sky130_fd_pr__pfet_01v8_lvt    w=20    l=10.5  ad=5.80  as=5.80  pd=40.58  ps=40.58  $ pole at 19 MHz to 29 MHz
xcap_n       VDD         cap_n     VDD          VDD  sky130_fd_pr__pfet_01v8_lvt    w=20    l=10.5  ad=5.80  as=5.80  pd=40.58  ps=40.58  $ pole at 19 MHz to 29 MHz

* ----------------------------------------------------------------------------
*  Hysteresis
* ----------------------------------------------------------------------------

* The current is steered between the two source nodes and never switched off,
* so hyst_drain stays near the source voltage and no charge is kicked into ICMP.
* While CMP or HYST_EN is low it flows into source_n, and xbalance sinks an
* equal fixed current from source_p, so the rising trip point carries no
* offset from it. At the falling trip point both input devices carry equal
* currents, so the shift is the current times xdegen and does not follow gm.
xhyst        hyst_drain  ICMP      VSS          VSS  sky130_fd_pr__nfet_01v8        w=4.6   l=2     ad=1.33  as=1.33  pd=9.78   ps=9.78   $ 9.7 uA at tt
xbalance     source_p    ICMP      VSS          VSS  sky130_fd_pr__nfet_01v8        w=4.6   l=2     ad=1.33  as=1.33  pd=9.78   ps=9.78   $ 9.7 uA at tt
xsteer_p     source_p    hyst_on   hyst_drain   VSS  sky130_fd_pr__nfet_01v8        w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42   $ minimum, for the least gate charge
xsteer_n     source_n    hyst_off  hyst_drain   VSS  sky130_fd_pr__nfet_01v8        w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42   $ minimum, for the least gate charge

* Each source node also carries a shorted device on the opposite enable. Without
* it the steering edge kicks the source node against the new state, and CMP can
* reverse halfway through a slow falling edge.
xcancel_p    source_p    hyst_off  source_p     VSS  sky130_fd_pr__nfet_01v8        w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42   $ matches the gate charge of xsteer_p
xcancel_n    source_n    hyst_on   source_n     VSS  sky130_fd_pr__nfet_01v8        w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42   $ matches the gate charge of xsteer_n

* enable, CMP and HYST_EN
xnand_n1     hyst_off    CMP       nand_stack   VSS  sky130_fd_pr__nfet_01v8        w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42
xnand_n2     nand_stack  HYST_EN   VSS          VSS  sky130_fd_pr__nfet_01v8        w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42
xnand_p1     hyst_off    CMP       VDD          VDD  sky130_fd_pr__pfet_01v8        w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42
xnand_p2     hyst_off    HYST_EN   VDD          VDD  sky130_fd_pr__pfet_01v8        w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42
xon_inv_n    hyst_on     hyst_off  VSS          VSS  sky130_fd_pr__nfet_01v8        w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42
xon_inv_p    hyst_on     hyst_off  VDD          VDD  sky130_fd_pr__pfet_01v8        w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26   ps=2.26

* ----------------------------------------------------------------------------
*  Second stage
* ----------------------------------------------------------------------------

* The mirror is fed through a header that opens in power-down, which takes
* the power-down current at ff_hot from 71 nA to 44 nA.
xheader      mirror_top  PD        VDD          VDD  sky130_fd_pr__pfet_01v8        w=16    l=0.15  ad=4.64  as=4.64  pd=32.58  ps=32.58  $ 151 uA at tt

* A 3.8 ns return just over the threshold must swing stage2 by about 0.65 V
* before it ends. The mirror copies the loads at 1.5 times and the sink is
* 1 um long, for more current and less capacitance at stage2. Against a 1:1
* mirror and a 2 um sink this lowers the least firing return by 1.0 uA to
* 1.5 uA over the corners.
xmirror_p    stage2      load_p    mirror_top   VDD  sky130_fd_pr__pfet_01v8_lvt    w=6     l=0.5   ad=1.74  as=1.74  pd=12.58  ps=12.58  $ 71 uA at tt
xmirror_n    mirror      load_n    mirror_top   VDD  sky130_fd_pr__pfet_01v8_lvt    w=6     l=0.5   ad=1.74  as=1.74  pd=12.58  ps=12.58  $ 71 uA at tt
xsink_diode  mirror      mirror    VSS          VSS  sky130_fd_pr__nfet_01v8        w=6     l=1     ad=1.74  as=1.74  pd=12.58  ps=12.58
xsink        stage2      mirror    VSS          VSS  sky130_fd_pr__nfet_01v8        w=6     l=1     ad=1.74  as=1.74  pd=12.58  ps=12.58
xstage2_off  stage2      PD        VSS          VSS  sky130_fd_pr__nfet_01v8        w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42   $ holds the inverter input low

* ----------------------------------------------------------------------------
*  Output
* ----------------------------------------------------------------------------

* The inverter threshold sits below mid-supply, near the mirror node, which
* keeps the armed trip point between -5.5 mV and -3.1 mV over the corners.
xinv_n       stage2_b    stage2    VSS          VSS  sky130_fd_pr__nfet_01v8        w=1.5   l=0.15  ad=0.44  as=0.44  pd=3.58   ps=3.58
xinv_p       stage2_b    stage2    VDD          VDD  sky130_fd_pr__pfet_01v8        w=2     l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
xnor_n1      CMP         stage2_b  VSS          VSS  sky130_fd_pr__nfet_01v8        w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
xnor_n2      CMP         PD        VSS          VSS  sky130_fd_pr__nfet_01v8        w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ holds CMP low in power-down
xnor_p1      nor_stack   PD        VDD          VDD  sky130_fd_pr__pfet_01v8        w=4     l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ series pair, wide for the rising edge
xnor_p2      CMP         stage2_b  nor_stack    VDD  sky130_fd_pr__pfet_01v8        w=4     l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ series pair, wide for the rising edge

.ends comparator
