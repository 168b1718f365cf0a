* ============================================================================
*  cal_ctrl.inc    calibration logic in d_cosim behind node bridges
* ============================================================================

.subckt cal_logic VDD VSS CLK EN CAL_SKIP CMP THR1 THR0 RST_N REUSE PD HYST_EN
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 BANK0 BANK1 ARMED C0 C1 C2 C3 C4 C5 CAL_FAIL
+ vdd=1.8

* ============================================================================
*  Input bridges
* ============================================================================

* Between the two thresholds the bridge reports an unknown state, which the
* Verilator model ignores, so each input switches with hysteresis.
ainputs [%vd(CLK VSS) %vd(EN VSS) %vd(CAL_SKIP VSS) %vd(CMP VSS)
+        %vd(THR1 VSS) %vd(THR0 VSS) %vd(RST_N VSS) %vd(REUSE VSS)]
+       [clk_d en_d skip_d cmp_d thr1_d thr0_d rst_n_d reuse_d] logic_in

.model logic_in adc_bridge
+ in_low     = {0.3*vdd}
+ in_high    = {0.7*vdd}
+ rise_delay = 10p
+ fall_delay = 10p

* ============================================================================
*  Logic
* ============================================================================

alogic [clk_d en_d skip_d cmp_d thr1_d thr0_d rst_n_d reuse_d]
+      [pd_n_d hyst_d
+       d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d
+       bank0_d bank1_d
+       armed_d
+       c0_d c1_d c2_d c3_d c4_d c5_d
+       fail_d] cal_ctrl_cosim

* delay stands for the clock-to-output time of a kit flip-flop
.model cal_ctrl_cosim d_cosim
+ simulation = "$ROOT/build/cal_ctrl_cosim.so"
+ delay      = 300p

* ============================================================================
*  Output bridges
* ============================================================================

* pd_n_d is pd inverted, restored by the swapped levels of logic_out_inverted
apd [pd_n_d] [%vd(PD VSS)] logic_out_inverted

aoutputs [hyst_d
+         d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d
+         bank0_d bank1_d
+         armed_d
+         c0_d c1_d c2_d c3_d c4_d c5_d
+         fail_d]
+        [%vd(HYST_EN VSS)
+         %vd(D0 VSS) %vd(D1 VSS) %vd(D2 VSS) %vd(D3 VSS) %vd(D4 VSS)
+         %vd(D5 VSS) %vd(D6 VSS) %vd(D7 VSS) %vd(D8 VSS) %vd(D9 VSS)
+         %vd(BANK0 VSS) %vd(BANK1 VSS)
+         %vd(ARMED VSS)
+         %vd(C0 VSS) %vd(C1 VSS) %vd(C2 VSS) %vd(C3 VSS) %vd(C4 VSS)
+         %vd(C5 VSS)
+         %vd(CAL_FAIL VSS)] logic_out

.model logic_out dac_bridge
+ out_low    = 0
+ out_high   = {vdd}
+ out_undef  = {0.5*vdd}
+ input_load = 1f
+ t_rise     = 100p
+ t_fall     = 100p

.model logic_out_inverted dac_bridge
+ out_low    = {vdd}
+ out_high   = 0
+ out_undef  = {0.5*vdd}
+ input_load = 1f
+ t_rise     = 100p
+ t_fall     = 100p

.ends cal_logic
