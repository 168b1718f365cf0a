# gratia

gratia is the receiver channel of one flash LiDAR pixel on the SKY130 1.8 V
devices. It turns the avalanche photodiode's current pulse into a STOP edge.
An inverter-feedback regulated-cascode (RGC) TIA with a MOS load and its
matched dark replica feed a resistor-loaded post-amplifier and a
continuous-time comparator with hysteresis. The threshold is a current, set
at the replica's input by a 6-bit DAC of 0.5 uA, and the calibration logic
finds the dark trip code at a wake and adds 5 uA, or one of three
higher thresholds up to 9.5 uA, to it. It keeps the code of its last good
search through power-down, so a wake with REUSE high arms in 0.575 us
without a search. STOP stays high while the return lies above the falling
trip point, and its width corrects the walk of its leading edge up to
206 uA.

## 1 Block diagram

```
                  +---------+ OUTM  +---------+ VP,VN +------------+ CMP
 detector --IN-+->|  tia    |------>|         |------>| comparator |--+--[and2]-- STOP
 (1 pF, 100R)  |  +---------+       | postamp |       |   + hyst   |  |     |
            [clamp]                 |         |       +------------+  |   ARMED
                  +---------+ OUTR  |         |             ^ HYST_EN |     |
 dummy det. -INR+>|  tia    |------>|         |             |         v     |
 [dac]+[ped]----+ | replica |       +---------+       +--------------------------+
   ^ DAC[9:0],    +---------+                         | cal_ctrl (SystemVerilog) |<-- EN, CLK, CAL_SKIP, THR[1:0]
   | BANK[1:0]                                        |                          |--> ARMED, CODE, CAL_FAIL
   +--------------------------------------------------|                          |<-- RST_N, REUSE
                                                      +--------------------------+
 IBIAS --> [bias] --> NSINK, PINV, VLOAD, VCLAMP, NTAIL, ICMP, IDAC; PD from cal_ctrl
```

## 2 Results

The channel configuration is run with the core (both TIAs, the clamp and
the postamp) simulated from its drawn layout, extracted for capacitance
only, and with the comparator, DAC, bias block and logic interface from
their schematics. The noise is a `.noise` estimate. The threshold rows run 8
fixed-seed mismatch samples at each corner, and the offset rows 30. The
model row compares the real-number model, fitted to block runs at each
corner, with the whole chain's own transistor run (section 2.6). The logic
rows run cal_ctrl around the model fitted at tt and alone in Icarus, and
the flow rows come from the stock OpenROAD flow. In run 10 both
configurations end in `SIGNOFF PASS`, and every row is met, the stretch
row overload_recovery included. Its benches took 14,366 run-seconds,
within the 14,400 (30 minutes on 8 cores) that CI aims at, and the run
took 2,210 s of wall time. `signoff/pending` lists what is not built yet
(the pixel, the range and intensity stores and the walk correction above
206 uA), and the range over which STOP's width follows the peak (section
2.7).

### 2.1 Drawn core

The core is drawn by `layout/afe_core.py` from the kit's Magic device
generators, and covers 30,237 um2 (afe_core.area_um2 of run 10 below), of
which the booster's switched bias resistors added 1,600 um2. The
loads of the two TIAs are interleaved finger by finger, their input sinks
and booster devices in units of two fingers (ABBA), each row with a dummy at
both ends. The two M1 sit in mirror image in their own p-wells inside one
deep n-well tied to VDD, and the postamp pair is a common-centroid quad of
half devices.

![Layout of afe_core](doc/afe_core.png)

<!-- results begin: written by gratia/report.py -->
The rows below are the figures of run 10 (`bash .ci/run` on a clean clone of commit 4d9ac73 with an empty HOME, 2026-12-21, 2210 s wall on 8 cores in all). Each cell is the worst value at that corner.

| Row | Figure | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| transimpedance | ac.zt_dbohm | ≥ 66 | dBohm | 76.38 | 78.3 | 78.09 | 75.28 | 74.89 |
| bandwidth | ac.bw_mhz | ≥ 220 | MHz | 376.8 | 342.6 | 322.2 | 430.8 | 398.7 |
| noise | noise.in_rms_ua | ≤ 0.3 | uA | 0.1809 | 0.1567 | 0.1864 | 0.1706 | 0.1984 |
| threshold_error | threshold.error_ua | ≤ 1 | uA | 0.316 (worst of 8) | 0.4599 (worst of 8) | 0.3959 (worst of 8) | 0.356 (worst of 8) | 0.372 (worst of 8) |
| threshold_error_uncalibrated | threshold.error_uncal_ua | printed (stretch) | uA | 4.7 (worst of 8) | 5.504 (worst of 8) | 4.6 (worst of 8) | 4.7 (worst of 8) | 3.4 (worst of 8) |
| function_typical | channel.stop_edges_pulse | ≥ 1 and ≤ 1 |  | 1 | – | – | – | – |
| function | channel.stop_edges_pulse | ≥ 1 and ≤ 1 |  | 1 | 1 | 1 | 1 | 1 |
| dark | channel.stop_edges_dark | ≤ 0 |  | 0 | 0 | 0 | 0 | 0 |
| stability | step.overshoot_pct | ≤ 20 | % | 0.2059 | 0.1722 | 0.1829 | 0.2329 | 0.2304 |
| stability_replica | step.overshoot_replica_pct | ≤ 20 | % | 0.2857 | 0.2352 | 0.7532 | 0.3061 | 0.3206 |
| overload_recovery | overload.rearm_ns | ≤ 50 (stretch) | ns | 4.987 | 5.657 | 4.448 | 4.756 | 3.777 |
| transimpedance_stretch | ac.zt_dbohm | ≥ 70 (stretch) | dBohm | 76.38 | 78.3 | 78.09 | 75.28 | 74.89 |
| wake_time | channel.wake_us | ≤ 1.5 | us | 1.175 | 1.175 | 1.175 | 1.175 | 1.175 |
| startup | startup.settle_ns | ≤ 300 | ns | 228.7 | 212.9 | 255.4 | 167.7 | 184.3 |
| active_power | power.active_mw | ≤ 5.4 | mW | 2.88 | – | – | – | – |
| sleep_current | power.sleep_ua | ≤ 2 | uA | – | – | – | – | 1.114 |
| model_bandwidth | model.bw_error_pct | ≤ 10 | % | 1.84 | 5.27 | 2.351 | 1.912 | 0.06132 |
| logic_bench | logic.failures | ≤ 0 |  | 0 | – | – | – | – |
| logic_reset | reset.unknown_outputs | ≤ 0 |  | 0 | – | – | – | – |
| flow_setup | flow.setup_slack_ns | ≥ 0 | ns | 12.37 | – | – | – | – |
| flow_hold | flow.hold_slack_ns | ≥ 0 | ns | 0.0997 | – | – | – | – |
| flow_violations | flow.route_violations | ≤ 0 |  | 0 | – | – | – | – |
| sleep_clamp | overload.sleep_in_margin_mv | ≥ 0 | mV | 823.5 | 523.5 | 573.2 | 1052 | 1119 |
| booster_current | tia_op.inverter_ua | ≥ 100 | uA | 194.1 | 149.2 | 176.9 | 201.4 | 217.7 |
| offset_sigma | offset.trip_code | ≤ 6 |  | 3.936 | 4.394 | 3.535 | 4.323 | 3.618 |
| offset_mean | offset.trip_code | ≥ 24 and ≤ 30 |  | 28.13 | 29.75 | 29.11 | 27.01 | 26.26 |
| hysteresis | threshold.hysteresis_ua | ≥ 1.6 | uA | 2.104 (worst of 8) | 1.688 (worst of 8) | 2.008 (worst of 8) | 1.96 (worst of 8) | 2.312 (worst of 8) |
| decision_bandwidth | ac.decision_bw_mhz | ≥ 220 | MHz | 300.1 | 288.7 | 256.3 | 348.1 | 302 |
| calibration_fail_flag | channel_fail.cal_fail | ≥ 1 |  | 1 | – | – | – | – |
| calibration_fail_code | channel_fail.code | ≥ 63 and ≤ 63 |  | 63 | – | – | – | – |
| calibration_fail_armed | channel_fail.armed | ≤ 0 |  | 0 | – | – | – | – |
| calibration_fail_stop | channel_fail.stop_edges | ≤ 0 |  | 0 | – | – | – | – |
| skip_dark | channel_skip.stop_edges_dark | ≤ 0 |  | 0 | 0 | – | – | – |
| skip_function | channel_skip.stop_edges_pulse | ≥ 1 and ≤ 1 |  | 1 | 1 | – | – | – |
| threshold_error_high | threshold_high.error_ua | ≤ 1 | uA | 0.38 (worst of 8) | 0.7159 (worst of 8) | – | – | – |
| threshold_bank | model.bank_error_ua | ≤ 0.005 | uA | 0.001554 | – | – | – | – |
| pulse_threshold | walk.pulse_threshold_ua | ≤ 6 | uA | 5.5 | 5.5 | 5.75 | 5.5 | 5.5 |
| double_pulse_resolution | walk.double_pulse_ns | ≤ 10 | ns | 6 | 6 | 6 | 6 | 6 |
| walk_residual | walk.residual_walk_ns | ≤ 0.2 | ns | 0.01774 | 0.01825 | 0.02644 | 0.0118 | 0.01847 |
| threshold_select_00 | threshold_select.error_00_ua | ≤ 1 | uA | 0.164 | – | – | – | – |
| threshold_select_01 | threshold_select.error_01_ua | ≤ 1 | uA | 0.164 | – | – | – | – |
| threshold_select_10 | threshold_select.error_10_ua | ≤ 1 | uA | 0.164 | – | – | – | – |
| threshold_select_11 | threshold_select.error_11_ua | ≤ 1 | uA | 0.164 | – | – | – | – |
| reuse_wake_time | reuse.wake_us | ≤ 0.6 | us | 0.5754 | 0.5754 | 0.5754 | 0.5754 | 0.5754 |
| reuse_code | reuse.code_change | ≥ 0 and ≤ 0 |  | 0 | 0 | 0 | 0 | 0 |
| reuse_wake_transient | reuse.transient_margin_ns | ≥ 0 | ns | 341.1 | 313.9 | 323.2 | 360.5 | 450 |
| reuse_dark | reuse.stop_edges_dark | ≤ 0 |  | 0 | 0 | 0 | 0 | 0 |
| reuse_function | reuse.stop_edges_pulse | ≥ 1 and ≤ 1 |  | 1 | 1 | 1 | 1 | 1 |
| logic_sequence | logic.sequence_failures | ≤ 0 |  | 0 | – | – | – | – |

The same run printed the following figures for the design review, as a range over the mismatch samples where there are any.

| Figure | Finding | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| ac.rload_ohm | R1 | ohm | 1680 | 1773 | 2063 | 1442 | 1684 |
| tia_op.inverter_ua | R3, S2 | uA | 194.1 | 149.2 | 176.9 | 201.4 | 217.7 |
| tia_op.m1_gate_v | R3 | V | 1.206 | 1.362 | 1.241 | 1.171 | 1.052 |
| tia_op.load_vsd_over_vov | R2 |  | 0.3604 | 0.4002 | 0.3783 | 0.3607 | 0.3328 |
| tia_op.m1_margin_v | R3 | V | 0.8055 | 0.6079 | 0.5563 | 1.053 | 1.02 |
| tia_op.sink_margin_v | R3 | V | 0.2149 | 0.3308 | 0.174 | 0.273 | 0.1295 |
| tia_op.ni_margin_v | R3 | V | 1.125 | 1.302 | 1.142 | 1.109 | 0.9553 |
| tia_op.pi_margin_v | R3 | V | 0.3621 | 0.08587 | 0.1259 | 0.6094 | 0.6443 |
| tia_op.pair_margin_v | R3 | V | 0.715 | 0.7184 | 0.6436 | 0.8096 | 0.734 |
| tia_op.tail_margin_v | R3 | V | 0.463 | 0.3269 | 0.2548 | 0.6718 | 0.6173 |
| threshold.dark_trip_code | R5 |  | 21 to 35 | 23 to 37 | 23 to 35 | 20 to 35 | 20 to 33 |
| threshold.error_signed_ua | R4 | uA | -0.316 to 0.2962 | -0.4599 to 0.1481 | -0.3959 to 0.1641 | -0.2172 to 0.356 | -0.204 to 0.372 |
| power.sleep_vibias_v | R9 | V | 0.003909 | not run | not run | not run | 0.003819 |
| threshold.code | F2, F3 |  | 31 to 45 | 33 to 47 | 33 to 45 | 30 to 45 | 30 to 43 |
| channel.code | F2, F3 |  | 38 | 39 | 39 | 37 | 36 |
| threshold.first_sample_ns | F3, G4 | ns | 949.6 | 949.7 to 949.7 | 949.6 to 949.6 | 949.6 to 949.6 | 949.5 to 949.6 |
| channel.first_sample_ns | F3, G4 | ns | 374.7 | 374.8 | 374.7 | 374.8 | 374.8 |
| threshold.trip_fall_ua | F4 | uA | 2.004 to 3.044 | 2.324 to 3.332 | 2.228 to 2.996 | 2.136 to 3.204 | 2.052 to 2.756 |
| noise.decision_in_rms_ua | F4, F5 | uA | 0.3066 | 0.2551 | 0.292 | 0.3028 | 0.3402 |
| threshold.cmp_margin_v | F7 | V | 0.0008744 to 0.54 | 0.486 | 0.486 | 0.594 | 0.594 |
| channel.cmp_margin_v | F7 | V | 0.54 | 0.486 | 0.486 | 0.594 | 0.594 |
| startup.pd_in_v | F8 | V | 2.455e-07 | 2.918e-08 | 1.548e-06 | 2.889e-08 | 2.17e-05 |
| startup.pd_inr_v | F8 | V | 4.759e-07 | 2.083e-07 | 1.933e-06 | 1.834e-07 | 2.746e-05 |
| offset.lsb_ua | F1 | uA | 0.4878 to 0.523 | 0.4762 to 0.5178 | 0.4842 to 0.5146 | 0.4922 to 0.5327 | 0.4988 to 0.5294 |
| threshold_high.error_signed_ua | Q4, Q5 | uA | -0.38 to 0.292 | -0.7159 to 0.05206 | not run | not run | not run |
| threshold_high.dark_trip_code | P5 |  | 21 to 35 | 23 to 37 | not run | not run | not run |
| offset.segment_ua | Q1 | uA | 3.903 to 4.184 | 3.81 to 4.142 | 3.873 to 4.117 | 3.937 to 4.261 | 3.99 to 4.235 |
| walk.width_rising_to_ua | F10 | uA | 206.5 | 206.5 | 206.5 | 206.5 | 206.5 |
| walk.width_2ma_ns | F10 | ns | 7.855 | 8.392 | 8.2 | 7.631 | 7.485 |
| walk.raw_walk_ns | F13 | ns | 1.651 | 1.66 | 1.802 | 1.514 | 1.65 |

Each bench took the following time in that run, as wall seconds of its runs with eight running at once. Each ngspice run is one thread, and the flow runs on four.

| Bench | Runs | Seconds in all | Longest run (s) |
|---|---|---|---|
| ac | 5 | 55 | 12 |
| channel | 5 | 839 | 193 |
| channel_fail | 1 | 99 | 99 |
| channel_skip | 2 | 233 | 117 |
| flow | 1 | 242 | 242 |
| logic | 1 | 283 | 283 |
| model | 5 | 250 | 111 |
| noise | 5 | 60 | 14 |
| offset | 150 | 2740 | 39 |
| overload | 5 | 533 | 118 |
| power | 2 | 161 | 82 |
| reset | 1 | 1 | 1 |
| reuse | 5 | 1035 | 222 |
| startup | 5 | 214 | 45 |
| step | 5 | 221 | 47 |
| threshold | 40 | 3613 | 144 |
| threshold_high | 16 | 924 | 85 |
| threshold_select | 1 | 197 | 197 |
| tia_op | 5 | 5 | 1 |
| walk | 5 | 2662 | 544 |
| all | | 14366 | |
<!-- results end -->

Run 4 (commit bfe569c) took 1404 s, and a repeat of it on commit d3bb4e5
took 1791 s with the same figures, so the wall time of a CI run on this
machine varies by about a quarter. Run 5 added the model, logic, reset and
flow benches and two faults, and took 1225 s. Run 7 (commit 616e7dd)
added the walk and threshold_high benches and failed the hysteresis row at
one sample (design note 3.10). Run 8, of commit 7144093, passed in 2,249 s
and 14,395 run-seconds. Run 9, of commit f851283, added the reuse and
threshold_select benches and the converged walk bench, and cut the
threshold bench's time (design note 6.7). It passed in 2,556 s and 16,365
run-seconds. The eleven benches that did not change took 5,926
run-seconds against 4,347 in run 8, so the machine ran about 36 % slower
that hour. Run 10, of commit 4d9ac73, differs only in that the model's
testbenches share one detector return, with the include path that their
builds need. It gave the same figures in 2,210 s and 14,366 run-seconds,
0.2 % inside the aim. The run-seconds of the same benches therefore vary
by more than a tenth with the machine's load, and the aim holds with no
margin.

The core's own configuration, `signoff/afe_core.toml`, holds the drawn core
to its bandwidth alone, and requires zero DRC errors in the kit's KLayout
deck and in Magic, and an LVS match with netgen.

<!-- core begin: written by gratia/report.py -->
The rows below are the figures of the same run 10. Each cell is the worst value at that corner.

| Row | Figure | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| core_bandwidth | core.bw_mhz | ≥ 220 | MHz | 403.6 | 368.8 | 345 | 460.6 | 427.4 |
<!-- core end -->

### 2.2 Schematic

The same rows with the core's schematic in place of its extraction. No
estimated wire loads remain in the core's cells, so these figures are those
of the bare schematic.

<!-- schematic begin: written by gratia/report.py -->
The rows below are the figures of run 6 (`signoff run signoff/gratia.toml -D core_layout=` on a clean clone of commit 54367c1, 2026-12-21, 761 s wall on 8 cores). Each cell is the worst value at that corner.

| Row | Figure | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| transimpedance | ac.zt_dbohm | ≥ 66 | dBohm | 76.38 | 78.3 | 78.11 | 75.16 | 74.8 |
| bandwidth | ac.bw_mhz | ≥ 220 | MHz | 487.8 | 448.3 | 422.8 | 553.2 | 512 |
| noise | noise.in_rms_ua | ≤ 0.3 | uA | 0.179 | 0.1558 | 0.1833 | 0.1695 | 0.1963 |
| threshold_error | threshold.error_ua | ≤ 1 | uA | 0.333 (worst of 8) | 0.258 (worst of 8) | 0.1878 (worst of 8) | 0.2983 (worst of 8) | 0.3463 (worst of 8) |
| threshold_error_uncalibrated | threshold.error_uncal_ua | printed (stretch) | uA | 3.273 (worst of 8) | 3.65 (worst of 8) | 3.163 (worst of 8) | 3.22 (worst of 8) | 2.571 (worst of 8) |
| function_typical | channel.stop_edges_pulse | ≥ 1 and ≤ 1 |  | 1 | – | – | – | – |
| function | channel.stop_edges_pulse | ≥ 1 and ≤ 1 |  | 1 | 1 | 1 | 1 | 1 |
| dark | channel.stop_edges_dark | ≤ 0 |  | 0 | 0 | 0 | 0 | 0 |
| stability | step.overshoot_pct | ≤ 20 | % | 0.2102 | 0.1706 | 0.1863 | 0.2318 | 0.2393 |
| stability_replica | step.overshoot_replica_pct | ≤ 20 | % | 0.2859 | 0.2295 | 0.2584 | 0.298 | 0.3257 |
| overload_recovery | overload.rearm_ns | ≤ 50 (stretch) | ns | 45.05 | 52.74 | 55.07 | 32.14 | 2.397 |
| transimpedance_stretch | ac.zt_dbohm | ≥ 70 (stretch) | dBohm | 76.38 | 78.3 | 78.11 | 75.16 | 74.8 |
| wake_time | channel.wake_us | ≤ 1.5 | us | 1.175 | 1.175 | 1.175 | 1.175 | 1.175 |
| startup | startup.settle_ns | ≤ 300 | ns | 199.6 | 169.9 | 217.6 | 153.6 | 161.3 |
| active_power | power.active_mw | ≤ 5.4 | mW | 2.622 | – | – | – | – |
| sleep_current | power.sleep_ua | ≤ 2 | uA | – | – | – | – | 1.125 |
| model_bandwidth | model.bw_error_pct | ≤ 10 | % | 1.132 | 4.168 | 1.476 | 0.6733 | 0.3821 |
| logic_bench | logic.failures | ≤ 0 |  | 0 | – | – | – | – |
| logic_reset | reset.unknown_outputs | ≤ 0 |  | 0 | – | – | – | – |
| flow_setup | flow.setup_slack_ns | ≥ 0 | ns | 13 | – | – | – | – |
| flow_hold | flow.hold_slack_ns | ≥ 0 | ns | 0.1202 | – | – | – | – |
| flow_violations | flow.route_violations | ≤ 0 |  | 0 | – | – | – | – |
| sleep_clamp | overload.sleep_in_margin_mv | ≥ 0 | mV | 815 | 517 | 557.9 | 1047 | 1110 |
| booster_current | tia_op.inverter_ua | ≥ 100 | uA | 194.1 | 149.2 | 176.9 | 201.4 | 217.7 |
| offset_sigma | offset.trip_code | ≤ 6 |  | 4.306 | 4.851 | 3.901 | 4.699 | 3.858 |
| offset_mean | offset.trip_code | ≥ 24 and ≤ 30 |  | 27.76 | 28.75 | 28.43 | 26.87 | 26.36 |
| hysteresis | threshold.hysteresis_ua | ≥ 1.6 | uA | 2.03 (worst of 8) | 1.679 (worst of 8) | 1.966 (worst of 8) | 1.883 (worst of 8) | 2.24 (worst of 8) |
| decision_bandwidth | ac.decision_bw_mhz | ≥ 220 | MHz | 325.6 | 325.2 | 280.7 | 377.4 | 318 |
| calibration_fail_flag | channel_fail.cal_fail | ≥ 1 |  | 1 | – | – | – | – |
| calibration_fail_code | channel_fail.code | ≥ 63 and ≤ 63 |  | 63 | – | – | – | – |
| calibration_fail_armed | channel_fail.armed | ≤ 0 |  | 0 | – | – | – | – |
| calibration_fail_stop | channel_fail.stop_edges | ≤ 0 |  | 0 | – | – | – | – |
| skip_dark | channel_skip.stop_edges_dark | ≤ 0 |  | 0 | 0 | – | – | – |
| skip_function | channel_skip.stop_edges_pulse | ≥ 1 and ≤ 1 |  | 1 | 1 | – | – | – |
| logic_sequence | logic.sequence_failures | ≤ 0 |  | 0 | – | – | – | – |
<!-- schematic end -->

### 2.3 Crossings

`make crossings` on commit e3d176a (2026-12-20) ran every bench once, with
no mismatch, at four corners that the locked ones do not cover, on the
drawn core: ff at 1.62 V and 85 C (ff_hot_low), ss at 1.98 V and -40 C
(ss_cold_high), ss at 1.62 V and 85 C with low res and cap (ss_rc_low), and
ff at 1.98 V and -40 C with high res and cap (ff_rc_high). Every row held at
every crossing except the stretch row overload_recovery, 52.0 ns at
ss_cold_high against 50 ns. With the booster's switched bias resistor
(design note 6.3) the overload bench reads 8.7 ns there (`signoff sim
sweeps/crossings.toml overload --corner ss_cold_high` on commit 34438ae).
The other crossings were not rerun after this session's circuit changes.
The main figures of commit e3d176a are listed below.

| Figure | ff_hot_low | ss_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| ac.zt_dbohm | 75.15 | 77.75 | 75.74 | 77.66 |
| ac.bw_mhz | 409.0 | 374.9 | 408.8 | 367.7 |
| ac.decision_bw_mhz | 277.8 | 297.1 | 282.3 | 290.4 |
| noise.in_rms_ua | 0.196 | 0.162 | 0.189 | 0.167 |
| step.overshoot_pct | 0.23 | 0.18 | 0.76 | 0.21 |
| step.overshoot_replica_pct | 0.33 | 0.24 | 0.28 | 0.29 |
| startup.settle_ns | 180.7 | 187.9 | 228.1 | 188.1 |
| channel.wake_us | 1.175 | 1.175 | 1.175 | 1.175 |
| channel.stop_edges_dark | 0 | 0 | 0 | 0 |
| channel.stop_edges_pulse | 1 | 1 | 1 | 1 |
| channel.code (cold wake) | 36 | 38 | 38 | 36 |
| threshold.code (settled bias) | 36 | 38 | 38 | 36 |
| threshold.error_ua | 0.138 | 0.172 | 0.142 | 0.026 |
| threshold.hysteresis_ua | 2.41 | 2.25 | 2.26 | 2.32 |
| offset.trip_code | 26.38 | 28.28 | 28.22 | 26.75 |
| power.active_mw | 2.30 | 2.91 | 2.21 | 2.99 |
| power.sleep_ua | 1.008 | 0.006 | 0.032 | 0.006 |
| overload.rearm_ns (stretch) | 2.85 | 51.99 | 42.15 | 40.79 |
| overload.sleep_in_margin_mv | 740.7 | 868.8 | 564.5 | 1045.8 |
| tia_op.inverter_ua | 191.7 | 194.1 | 176.9 | 201.4 |
| channel_fail.cal_fail | 1 | 1 | 1 | 1 |
| channel_skip.stop_edges_dark | 0 | 0 | 0 | 0 |
| channel_skip.stop_edges_pulse | 1 | 1 | 1 | 1 |

### 2.4 Mismatch

The offset bench ran over 200 fixed-seed samples at tt and at ff_hot on
commit 68eab60, and the threshold bench over 30 samples at ss_cold on
commit f851283, as `make mismatch` runs them (2026-12-21). No sample raised
CAL_FAIL. The dark trip code is the fractional code at which the dark
channel trips, and CAL_FAIL needs a code under 1 or over 53. The first 8
threshold samples are those of run 9.

| Run | Figure | Samples | Mean | Sigma | Least | Greatest | CAL_FAIL |
|---|---|---|---|---|---|---|---|
| offset, tt | dark trip code | 200 | 28.19 | 4.36 | 15.41 | 39.35 | none |
| offset, ff_hot | dark trip code | 200 | 26.40 | 4.07 | 14.23 | 37.49 | none |
| threshold, ss_cold | dark trip code | 30 | 29.53 | 4.65 | 21 | 37 | none |
| threshold, ss_cold | threshold error (uA) | 30 | 0.181 | 0.117 | 0.004 | 0.460 | |
| threshold, ss_cold | hysteresis (uA) | 30 | 2.17 | 0.24 | 1.69 | 2.72 | |

The nearer end of the valid codes lies 5.9 sigma from the mean at tt and
6.2 sigma at ff_hot.

### 2.5 Cold wake and settled bias

The channel bench calibrates from a cold wake, 375 ns after PD falls, and
the threshold bench from settled bias, 950 ns after PD falls, with the clock
stopped in between. Without mismatch the two reach the same code at every
corner (`signoff sim signoff/gratia.toml threshold --samples 0` at each
corner on commit e3d176a, beside the channel runs of run 2). At every search
sample CMP sat at least 0.486 V outside the bridge's undefined band. In run
9 one draw broke that margin: in threshold sample 1 at tt, CMP sat only
0.9 mV outside the band at one sample, because the DAC's trial put the
channel within a small fraction of an LSB of its trip. The search still
reached code 45, and the threshold error of that sample stayed within the
row. Such a sample decides on noise in silicon, and the model's noisy
calibrations (section 2.6) moved CODE by at most one code.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| channel code, cold wake | 37 | 38 | 38 | 36 | 36 |
| threshold code, settled bias | 37 | 38 | 38 | 36 | 36 |
| threshold error (uA) | 0.003 | 0.168 | 0.071 | 0.009 | 0.314 |
| least CMP margin (V) | 0.540 | 0.486 | 0.486 | 0.594 | 0.594 |

### 2.6 Model, logic and flow

The model bench runs the drawn core alone, the comparator alone and the DAC
alone at each corner, fits the parameters of `model/gratia_channel.sv` to
them, simulates the model's impulse response in Icarus, and compares its
bandwidth with the whole chain's ac run at the same corner. The fit error
is the rms relative error of the fitted RGC input impedance and TIA
transfer from 20 MHz to 3 GHz. The figures below are those of run 9, which repeat run 8's.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| model bandwidth (MHz) | 383.8 | 360.6 | 329.8 | 439.1 | 399.0 |
| transistor bandwidth (MHz) | 376.8 | 342.6 | 322.2 | 430.8 | 398.7 |
| bandwidth error (%) | 1.84 | 5.27 | 2.35 | 1.91 | 0.06 |
| model transimpedance (dBohm) | 76.46 | 78.29 | 78.16 | 75.34 | 75.02 |
| RGC fit error (%) | 3.2 | 3.3 | 3.7 | 2.7 | 3.5 |

The logic bench fits the model at tt from its own block runs and runs 102
cases of `benches/logic/logic_tb.sv` in Verilator. Eighty sweep the dark
trip code over one LSB in steps of 0.05 LSB, twenty at each threshold
setting, where the armed error ran from -0.244 uA to +0.236 uA at every
setting in run 9. Six take the dark trip codes 0, 1, 53, 54, 58 and 63, and
the rest cover CAL_SKIP, EN dropped during the search, EN dropped while
armed, THR changed while armed, which takes effect only at the next wake,
and the stored-code wakes: REUSE after a good search, after RST_N, after a
CAL_FAIL and after EN dropped during a search, THR changed between REUSE
wakes, and CAL_SKIP with REUSE high. Monitors check that ARMED never rises
within one cycle of a DAC, bank or HYST_EN change and always falls before
PD rises. No check failed in run 9. The reset test holds RST_N low with
every flop unknown, and no output bit was unknown from then on, through a
search, a sleep, a REUSE wake and a CAL_SKIP wake. The model bench also
gives STOP's width in the armed model at tt: 4.14 ns at 10 uA and 6.31 ns
at 206 uA in run 9, against the walk bench's 4.29 ns and 6.97 ns (design
note 7.3).

`make calibration` (commit 971c947) fitted the model at ss_hot, turned on
its noise (11.9 pA per root hertz at the detector and 20.7 nV per root
hertz at the comparator, both from `.noise` of the block runs), and
calibrated it 200 times at its own offset, whose dark trip point lay at
code 28.39. CODE was 38 in 199 calibrations and 37 in one (mean 37.995,
sigma 0.07 codes), with no CAL_FAIL. The one low code needed noise of
0.39 LSB at the decision of code 28.

The flow bench (`flow/run.py`, also `make flow`) takes cal_ctrl through the
stock OpenROAD flow on sky130_fd_sc_hd. Yosys reads the RTL with its slang
frontend, and timing is repaired at the slow (ss_100C_1v60) and fast
(ff_n40C_1v95) Liberty corners together with a hold margin of 0.1 ns, again
after clock tree synthesis, where `flow/cal_ctrl.sdc` is read once more so
that the port budgets count from the built tree. The constraints give a
20 MHz clock, 10 ns input and output budgets, a buf_2 driver on every
input, 5 fF on every output, and 5 % early and late derates. EN is
asynchronous, so its paths have no hold check, and its path to ARMED is
bounded at 25 ns. RST_N has the same bound and keeps its recovery check,
and REUSE is sampled like CAL_SKIP. The tie cell is padded by one site at each legalisation,
to avoid an npc.2 spacing error. OpenSTA then times the routed netlist with
its parasitics, one corner at a time. In run 9 the routed design held 323
cells, the worst setup slack was 12.37 ns (the bound to ARMED at the slow
corner), the worst hold slack 0.100 ns (fast corner; 0.088 ns in the
flow's own session), nine recovery checks from RST_N were timed at each
corner, and the routed design had no detailed-route or antenna
violation. The flow's own `make lvs` was not run, because it fails
as installed.

### 2.7 Overload, pulse response and threshold select

The booster's bias resistor is 80 kohm while armed and bypassed while
HYST_EN is low (design note 6.3), so a 2 mA overload no longer fires the
comparator a second time. The channel is armed again 3.8 ns to 5.7 ns after
the overload ends in run 8, against 53.7 ns and 56.2 ns at ss_cold and
ss_hot in run 5, and the startup row improved at the same time.

The walk bench (`benches/walk.sp`) wakes the channel with a search, stops
the clock once ARMED is high, and sends 39 returns of 3.8 ns FWHM: nine
from 5 uA to 7 uA in 0.25 uA steps for the pulse threshold, seven pairs of
10 uA returns 4 ns to 12 ns apart for the double-pulse resolution, and
sixteen returns from 6.85 uA to 2 mA in two interleaved sets for the walk
and STOP's width. A breakpoint every 100 ps over each walk return, with a
1 ns step elsewhere, holds every delay and width within 7 ps of a run at
half that step (`make walk-step` at tt and ss_hot on commit 11c0602, design
note 6.6). Each run writes every return's delay and width to
`walk_table.txt` in its folder. One run took 459 s at tt and 449 s at
ss_cold with two running at once (commit c416942), so the bench's time-out
is 20 minutes. Its figures from `make walk-table` on commit ff2feab are
given in the following table.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| pulse threshold (uA) | 5.5 | 5.5 | 5.75 | 5.5 | 5.5 |
| double-pulse resolution (ns) | 6 | 6 | 6 | 6 | 6 |
| STOP delay, 10 uA (ns) | 2.54 | 2.70 | 2.90 | 2.25 | 2.50 |
| STOP delay, 2 mA (ns) | 0.89 | 1.04 | 1.10 | 0.74 | 0.85 |
| raw walk, 10 uA to 2 mA (ns) | 1.65 | 1.66 | 1.80 | 1.51 | 1.65 |
| residual walk, 10 uA to 206 uA (ns) | 0.018 | 0.018 | 0.026 | 0.012 | 0.019 |
| STOP width, 10 uA (ns) | 4.29 | 4.46 | 4.28 | 4.17 | 4.35 |
| STOP width, 206 uA (ns) | 6.97 | 7.12 | 7.22 | 6.60 | 7.07 |
| STOP width, 301 uA (ns) | 5.72 | 6.05 | 6.13 | 5.82 | 5.95 |
| STOP width, 2 mA (ns) | 7.86 | 8.39 | 8.20 | 7.63 | 7.49 |

The walk correction is made from set A's delay against STOP's width over
10 uA to 206.48 uA and applied to set B of the same run. The residual walk,
peak to peak over set B, is held by the project row walk_residual at
0.2 ns. `make walk-table` also writes the correction table made at tt,
`doc/walk_correction.txt` (generated by `gratia/walk.py`), with its
residual at the other corners (0.004 ns to 0.069 ns), and draws
`doc/walk.png`. STOP's width rises with the peak from the least firing
return to 206 uA at every corner, and not beyond (design note 6.4, and
`stop_width` in `signoff/pending`), so the walk above 206 uA is left for
the amplitude store (`walk_correction` in `signoff/pending`).

THR[1:0] adds 0, 1.5, 3 or 4.5 uA to the 5 uA threshold from a bank of nine
DAC units that turns on with HYST_EN (design note 2.8). The DAC block run
of the model bench holds the bank's error at tt. The highest setting has
its own bench, `threshold_high`, at tt and ss_cold over 8 samples, and the
`threshold_select` bench calibrates the whole channel once at each of the
four settings in one run at tt. On commit 59a1fe4 every setting's trip
point lay 0.164 uA above its target. The threshold benches restore
ngspice's trtol of 7, which ngspice lowers to 1 whenever XSPICE devices are
present, and use KLU. Over one run a corner this took 44 % off their CPU
time, with every code unchanged, the calibrated trip points within
0.014 uA of the former deck and the nominal one within 0.072 uA (design
note 6.7).

### 2.8 Stored-code wake

cal_ctrl keeps the dark trip code of its last good search through
power-down. A wake with REUSE high loads that code plus 10 after the wake
wait, so EN to ARMED takes 12 clock edges (0.575 us) in place of 24. RST_N
alone clears the store, a CAL_FAIL empties it, and CAL_SKIP keeps its
nominal code and takes precedence. The reuse bench searches, sleeps for
1 us and wakes with REUSE high at every corner, and then sends one 10 uA
return after a dark microsecond. The logic bench's stored-code cases run
around the model, and the planted fault `stored_code_cleared_on_sleep`
must fail them.

`make drift` runs the offset bench's 30 samples at tt over -40 C, 27 C and
85 C and over 1.62 V, 1.8 V and 1.98 V, and compares each sample with
itself at 27 C and 1.8 V. On commit 68eab60 the worst sample moved by
+1.39 codes (0.69 uA) at -40 C, -1.02 codes at 85 C, +0.96 codes at 1.62 V
and -0.76 codes at 1.98 V, with means of +0.24, -0.33, +0.55 and -0.49
codes. The datasheet (section 7.5) turns this into the rule for when a
stored code must be searched again.

## 3 Use

The first command installs the Python packages and runs the main job, the
channel bench at tt (wake, calibration, a dark microsecond and one 10 uA
return), which prints its figures and draws `doc/channel_transient.png`.
The second runs the unit tests and the sign-off of both configurations.

```
python3 -m pip install -r requirements.txt && make channel
make check
```

`make check` needs `signoff`, the sign-off command of this machine, as well
as ngspice 45, Verilator, Icarus Verilog, Magic, netgen, the stock
OpenROAD flow in `$FLOW_HOME` and the klayout Python module
(`$PYTHON_EXE`). Only a last line of `SIGNOFF PASS` from `signoff run` is
sign-off. A failed item that stands in `signoff/pending` gives
`SIGNOFF OPEN` instead of `SIGNOFF FAIL`. The longer runs outside CI are
the make targets in the following table.

| Target | Run |
|---|---|
| `make crossings` | every bench once at the crossings of the ranges |
| `make mismatch` | the dark offset over 200 samples at tt and ff_hot, and the threshold over 30 at ss_cold |
| `make drift` | the dark offset's 30 samples at tt over temperature and over supply |
| `make walk-step` | the walk bench at its step and at half of it, at tt and ss_hot, failing at a change of 10 ps |
| `make walk-table` | the walk bench at five corners, the correction table and `doc/walk.png` |
| `make calibration` | 200 noisy calibrations of the model at ss_hot |
| `make flow` | the OpenROAD flow of cal_ctrl alone |
| `make picture` | `doc/afe_core.png` from the drawn core |
| `make plots` | the transimpedance and histogram plots from the last `make check` and `make mismatch` |

## 4 Contents

The project is laid out as follows.

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block: tia, clamp, postamp, comparator, dac, bias, afe_core, channel |
| layout | klayout.db script that draws afe_core from the kit's Magic device generators, and its picture |
| rtl | cal_ctrl and its d_cosim wrapper |
| model | real-number SystemVerilog model of the channel, its impulse-response and STOP-width testbenches, and the detector return that the testbenches share |
| benches | ngspice decks of the sign-off benches and cal_ctrl.inc around the logic; `model/` holds the block decks that fit the model, `logic/` the testbenches of cal_ctrl around it and alone |
| flow | OpenROAD flow configuration, constraints and run script of cal_ctrl |
| gratia | Python measurements that the benches run after ngspice, the model fit and its benches, the mismatch spread, the drift, the walk step check and correction table, the plots and the results tables |
| signoff | sign-off configurations of the channel and the drawn core, locked limits and the pending list |
| sweeps | configurations of the crossings run and of the model's noisy calibrations |
| tests | unit tests, the Icarus testbench of cal_ctrl, test inputs in `cases/` and the planted faults |
| doc | datasheet, design review table, design notes, the walk correction table, the plots and the layout picture |
