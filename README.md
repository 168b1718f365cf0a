# gratia

gratia is the receiver channel of one flash LiDAR pixel on the SKY130 1.8 V
devices. It turns the avalanche photodiode's current pulse into a STOP edge.
An inverter-feedback regulated-cascode (RGC) TIA with a MOS load and its
matched dark replica feed a resistor-loaded post-amplifier and a
continuous-time comparator with hysteresis. The threshold is a current, set
at the replica's input by a 6-bit DAC of 0.5 uA, and the calibration logic
finds the dark trip code at every wake and adds 5 uA, or one of three
higher thresholds up to 9.5 uA, to it.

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
   +--------------------------------------------------|                          |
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
the flow rows come from the stock OpenROAD flow. In run 8 both
configurations end in `SIGNOFF PASS`, and every row is met, the stretch
row overload_recovery included. The run took 2,249 s, over the 30 minutes
that CI aims at. `signoff/pending` lists that, what is not built yet (the
pixel, the stored-code wake and the walk correction), and the range over
which STOP's width follows the peak (section 2.7).

### 2.1 Drawn core

The core is drawn by `layout/afe_core.py` from the kit's Magic device
generators, and covers 30,237 um2 (afe_core.area_um2 of run 8 below), of
which the booster's switched bias resistors added 1,600 um2. The
loads of the two TIAs are interleaved finger by finger, their input sinks
and booster devices in units of two fingers (ABBA), each row with a dummy at
both ends. The two M1 sit in mirror image in their own p-wells inside one
deep n-well tied to VDD, and the postamp pair is a common-centroid quad of
half devices.

![Layout of afe_core](doc/afe_core.png)

<!-- results begin: written by gratia/report.py -->
The rows below are the figures of run 8 (`bash .ci/run` on a clean clone of commit 7144093 with an empty HOME, 2026-12-21, 2249 s wall on 8 cores in all). Each cell is the worst value at that corner.

| Row | Figure | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| transimpedance | ac.zt_dbohm | ≥ 66 | dBohm | 76.38 | 78.3 | 78.09 | 75.28 | 74.89 |
| bandwidth | ac.bw_mhz | ≥ 220 | MHz | 376.8 | 342.6 | 322.2 | 430.8 | 398.7 |
| noise | noise.in_rms_ua | ≤ 0.3 | uA | 0.1809 | 0.1567 | 0.1864 | 0.1706 | 0.1984 |
| threshold_error | threshold.error_ua | ≤ 1 | uA | 0.3097 (worst of 8) | 0.268 (worst of 8) | 0.2113 (worst of 8) | 0.4562 (worst of 8) | 0.4743 (worst of 8) |
| threshold_error_uncalibrated | threshold.error_uncal_ua | printed (stretch) | uA | 3.336 (worst of 8) | 4.628 (worst of 8) | 3.633 (worst of 8) | 2.836 (worst of 8) | 1.936 (worst of 8) |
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
| sleep_current | power.sleep_ua | ≤ 2 | uA | – | – | – | – | 1.113 |
| model_bandwidth | model.bw_error_pct | ≤ 10 | % | 1.84 | 5.27 | 2.351 | 1.912 | 0.06132 |
| logic_bench | logic.failures | ≤ 0 |  | 0 | – | – | – | – |
| logic_reset | reset.unknown_outputs | ≤ 0 |  | 0 | – | – | – | – |
| flow_setup | flow.setup_slack_ns | ≥ 0 | ns | 13.03 | – | – | – | – |
| flow_hold | flow.hold_slack_ns | ≥ 0 | ns | 0.0905 | – | – | – | – |
| flow_violations | flow.route_violations | ≤ 0 |  | 0 | – | – | – | – |
| sleep_clamp | overload.sleep_in_margin_mv | ≥ 0 | mV | 823.5 | 523.5 | 573.2 | 1052 | 1119 |
| booster_current | tia_op.inverter_ua | ≥ 100 | uA | 194.1 | 149.2 | 176.9 | 201.4 | 217.7 |
| offset_sigma | offset.trip_code | ≤ 6 |  | 3.936 | 4.394 | 3.535 | 4.323 | 3.618 |
| offset_mean | offset.trip_code | ≥ 24 and ≤ 30 |  | 28.13 | 29.75 | 29.11 | 27.01 | 26.26 |
| hysteresis | threshold.hysteresis_ua | ≥ 1.6 | uA | 2.1 (worst of 8) | 1.716 (worst of 8) | 2.044 (worst of 8) | 1.937 (worst of 8) | 2.306 (worst of 8) |
| decision_bandwidth | ac.decision_bw_mhz | ≥ 220 | MHz | 300.1 | 288.7 | 256.3 | 348.1 | 302 |
| calibration_fail_flag | channel_fail.cal_fail | ≥ 1 |  | 1 | – | – | – | – |
| calibration_fail_code | channel_fail.code | ≥ 63 and ≤ 63 |  | 63 | – | – | – | – |
| calibration_fail_armed | channel_fail.armed | ≤ 0 |  | 0 | – | – | – | – |
| calibration_fail_stop | channel_fail.stop_edges | ≤ 0 |  | 0 | – | – | – | – |
| skip_dark | channel_skip.stop_edges_dark | ≤ 0 |  | 0 | 0 | – | – | – |
| skip_function | channel_skip.stop_edges_pulse | ≥ 1 and ≤ 1 |  | 1 | 1 | – | – | – |
| threshold_error_high | threshold_high.error_ua | ≤ 1 | uA | 0.3439 (worst of 8) | 0.3655 (worst of 8) | – | – | – |
| threshold_bank | model.bank_error_ua | ≤ 0.005 | uA | 0.001554 | – | – | – | – |
| pulse_threshold | walk.pulse_threshold_ua | ≤ 6 | uA | 5.5 | 5.5 | 6 | 5.5 | 5.5 |
| double_pulse_resolution | walk.double_pulse_ns | ≤ 10 | ns | 6 | 6 | 6 | 6 | 6 |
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
| threshold.dark_trip_code | R5 |  | 24 to 33 | 24 to 36 | 25 to 34 | 22 to 32 | 23 to 30 |
| threshold.error_signed_ua | R4 | uA | -0.3097 to 0.264 | -0.2512 to 0.268 | -0.1657 to 0.2113 | -0.2617 to 0.4562 | -0.2137 to 0.4743 |
| power.sleep_vibias_v | R9 | V | 0.003909 | not run | not run | not run | 0.003819 |
| threshold.code | F2, F3 |  | 34 to 43 | 34 to 46 | 35 to 44 | 32 to 42 | 33 to 40 |
| channel.code | F2, F3 |  | 38 | 39 | 39 | 37 | 36 |
| threshold.first_sample_ns | F3, G4 | ns | 949.7 to 949.8 | 949.7 to 949.8 | 949.6 to 949.7 | 949.7 to 949.8 | 949.7 to 949.8 |
| channel.first_sample_ns | F3, G4 | ns | 374.7 | 374.8 | 374.7 | 374.8 | 374.7 |
| threshold.trip_fall_ua | F4 | uA | 2.16 to 2.803 | 2.42 to 3.242 | 2.562 to 2.99 | 2.046 to 3.202 | 2.318 to 2.83 |
| noise.decision_in_rms_ua | F4, F5 | uA | 0.3066 | 0.2551 | 0.292 | 0.3028 | 0.3402 |
| threshold.cmp_margin_v | F7 | V | 0.54 | 0.486 | 0.486 | 0.594 | 0.594 |
| channel.cmp_margin_v | F7 | V | 0.54 | 0.486 | 0.486 | 0.594 | 0.594 |
| startup.pd_in_v | F8 | V | 2.455e-07 | 2.918e-08 | 1.548e-06 | 2.889e-08 | 2.17e-05 |
| startup.pd_inr_v | F8 | V | 4.759e-07 | 2.083e-07 | 1.933e-06 | 1.834e-07 | 2.746e-05 |
| offset.lsb_ua | F1 | uA | 0.4878 to 0.523 | 0.4762 to 0.5178 | 0.4842 to 0.5146 | 0.4922 to 0.5327 | 0.4988 to 0.5294 |
| threshold_high.error_signed_ua | Q4, Q5 | uA | -0.3257 to 0.3439 | -0.3655 to 0.2681 | not run | not run | not run |
| threshold_high.dark_trip_code | P5 |  | 24 to 33 | 24 to 36 | not run | not run | not run |
| offset.segment_ua | Q1 | uA | 3.903 to 4.184 | 3.81 to 4.142 | 3.873 to 4.117 | 3.937 to 4.261 | 3.99 to 4.235 |
| walk.width_rising_to_ua | F10 | uA | 206.5 | 206.5 | 206.5 | 206.5 | 206.5 |
| walk.width_2ma_ns | F10 | ns | 7.891 | 8.429 | 8.231 | 7.661 | 7.513 |
| walk.raw_walk_ns | F13 | ns | 1.706 | 1.695 | 1.864 | 1.567 | 1.699 |

Each bench took the following time in that run, as wall seconds of its runs with eight running at once. Each ngspice run is one thread, and the flow runs on four.

| Bench | Runs | Seconds in all | Longest run (s) |
|---|---|---|---|
| ac | 5 | 51 | 11 |
| channel | 5 | 816 | 179 |
| channel_fail | 1 | 94 | 94 |
| channel_skip | 2 | 211 | 108 |
| flow | 1 | 190 | 190 |
| logic | 1 | 182 | 182 |
| model | 5 | 135 | 28 |
| noise | 5 | 57 | 12 |
| offset | 150 | 2144 | 30 |
| overload | 5 | 464 | 106 |
| power | 2 | 129 | 68 |
| reset | 1 | 1 | 1 |
| startup | 5 | 168 | 41 |
| step | 5 | 210 | 45 |
| threshold | 40 | 6498 | 191 |
| threshold_high | 16 | 1359 | 96 |
| tia_op | 5 | 3 | 1 |
| walk | 5 | 1684 | 369 |
| all | | 14395 | |
<!-- results end -->

Run 4 (commit bfe569c) took 1404 s, and a repeat of it on commit d3bb4e5
took 1791 s with the same figures, so the wall time of a CI run on this
machine varies by about a quarter. Run 5 added the model, logic, reset and
flow benches and two faults, and took 1225 s, because the offset bench
now needs half its former CPU time (design note 6.1). Run 7 (commit
616e7dd) added the walk and threshold_high benches and failed the
hysteresis row at one sample (design note 3.10). Run 8, of commit 7144093,
passed in 2,249 s. Its transient runs each took about a third longer than
in run 5, and the threshold bench alone took 6,498 of its 14,395
run-seconds, so CI now misses its 30-minute aim (`ci_time` in
`signoff/pending`).

The core's own configuration, `signoff/afe_core.toml`, holds the drawn core
to its bandwidth alone, and requires zero DRC errors in the kit's KLayout
deck and in Magic, and an LVS match with netgen.

<!-- core begin: written by gratia/report.py -->
The rows below are the figures of the same run 8. Each cell is the worst value at that corner.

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

`make mismatch` on commit e3d176a (2026-12-20, the circuit of run 2) ran the
offset bench over 200 fixed-seed samples at tt and at ff_hot, and the
threshold bench over 30 samples at ss_cold. No sample raised CAL_FAIL. The
dark trip code is the fractional code at which the dark channel trips, and
CAL_FAIL needs a code under 1 or over 53.

| Run | Figure | Samples | Mean | Sigma | Least | Greatest | CAL_FAIL |
|---|---|---|---|---|---|---|---|
| offset, tt | dark trip code | 200 | 27.97 | 4.29 | 14.51 | 40.56 | none |
| offset, ff_hot | dark trip code | 200 | 26.32 | 3.97 | 13.19 | 37.71 | none |
| threshold, ss_cold | dark trip code | 30 | 28.77 | 4.91 | 21 | 45 | none |
| threshold, ss_cold | threshold error (uA) | 30 | 0.152 | 0.096 | 0.029 | 0.321 | |
| threshold, ss_cold | hysteresis (uA) | 30 | 2.05 | 0.21 | 1.67 | 2.54 | |

The nearer end of the valid codes lies 6.1 sigma from the mean at tt and
6.4 sigma at ff_hot.

### 2.5 Cold wake and settled bias

The channel bench calibrates from a cold wake, 375 ns after PD falls, and
the threshold bench from settled bias, 950 ns after PD falls, with the clock
stopped in between. Without mismatch the two reach the same code at every
corner (`signoff sim signoff/gratia.toml threshold --samples 0` at each
corner on commit e3d176a, beside the channel runs of run 2). At every search
sample CMP sat at least 0.486 V outside the bridge's undefined band.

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
transfer from 20 MHz to 3 GHz. The figures below are those of run 8.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| model bandwidth (MHz) | 383.8 | 360.6 | 329.8 | 439.1 | 399.0 |
| transistor bandwidth (MHz) | 376.8 | 342.6 | 322.2 | 430.8 | 398.7 |
| bandwidth error (%) | 1.84 | 5.27 | 2.35 | 1.91 | 0.06 |
| model transimpedance (dBohm) | 76.46 | 78.29 | 78.16 | 75.34 | 75.02 |
| RGC fit error (%) | 3.2 | 3.3 | 3.7 | 2.7 | 3.5 |

The logic bench fits the model at tt from its own block runs and runs 93
cases of `benches/logic/logic_tb.sv` in Verilator. Eighty sweep the dark
trip code over one LSB in steps of 0.05 LSB, twenty at each threshold
setting, where the armed error ran from -0.238 uA to +0.242 uA at every
setting in run 8. Six take the dark trip codes 0, 1, 53, 54, 58 and 63, and
the rest cover CAL_SKIP, EN dropped during the search, EN dropped while
armed, and THR changed while armed, which takes effect only at the next
wake. Monitors check that ARMED never rises within one cycle of a DAC,
bank or HYST_EN change and always falls before PD rises. No check failed
in run 8. The reset test holds EN low for three clock edges with
every flop unknown, and no output bit was unknown from then on.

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
bounded at 25 ns. The tie cell is padded by one site at each legalisation,
to avoid an npc.2 spacing error. OpenSTA then times the routed netlist with
its parasitics, one corner at a time. In run 8 the routed design held 282
cells, the worst setup slack was 13.03 ns (the EN to ARMED bound at the
slow corner), the worst hold slack 0.090 ns (fast corner), and the routed
design had no detailed-route or antenna violation. The flow's own `make lvs` was not run, because it fails
as installed.

### 2.7 Overload, pulse response and threshold select

The booster's bias resistor is 80 kohm while armed and bypassed while
HYST_EN is low (design note 6.3), so a 2 mA overload no longer fires the
comparator a second time. The channel is armed again 3.8 ns to 5.7 ns after
the overload ends in run 8, against 53.7 ns and 56.2 ns at ss_cold and
ss_hot in run 5, and the startup row improved at the same time.

The walk bench (`benches/walk.sp`) wakes the channel with a search, stops
the clock once ARMED is high, and sends 39 returns of 3.8 ns FWHM: nine
from 5 uA to 9 uA in 0.5 uA steps for the pulse threshold, seven pairs of
10 uA returns 4 ns to 12 ns apart for the double-pulse resolution, and
sixteen returns from 6.85 uA to 2 mA in two interleaved sets for the walk
and STOP's width. Each run writes every return's delay and width to
`walk_table.txt` in its folder. One run at tt took 218 s of CPU time when
the bench was timed (commit 9a1d571). Its figures in run 8 are given in the
following table.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| pulse threshold (uA) | 5.5 | 5.5 | 6.0 | 5.5 | 5.5 |
| double-pulse resolution (ns) | 6 | 6 | 6 | 6 | 6 |
| STOP delay, 10 uA (ns) | 2.56 | 2.72 | 2.93 | 2.27 | 2.51 |
| STOP delay, 2 mA (ns) | 0.85 | 1.02 | 1.06 | 0.71 | 0.81 |
| raw walk, 10 uA to 2 mA (ns) | 1.71 | 1.70 | 1.86 | 1.57 | 1.70 |
| STOP width, 10 uA (ns) | 4.27 | 4.45 | 4.26 | 4.18 | 4.34 |
| STOP width, 206 uA (ns) | 6.92 | 7.06 | 7.17 | 6.57 | 7.02 |
| STOP width, 301 uA (ns) | 5.76 | 6.08 | 6.16 | 5.82 | 5.96 |
| STOP width, 2 mA (ns) | 7.89 | 8.43 | 8.23 | 7.66 | 7.51 |

The pulse threshold was 6.5 uA to 7.0 uA before the comparator's second
stage was made faster (design note 3.9). STOP's width rises with the peak
from the least firing return to 206 uA at every corner, and not beyond
(design note 6.4, and `stop_width` in `signoff/pending`).

THR[1:0] adds 0, 1.5, 3 or 4.5 uA to the 5 uA threshold from a bank of nine
DAC units that turns on with HYST_EN (design note 2.8). The DAC block run
of the model bench holds the bank's error at tt to 0.0016 uA in run 8. The
highest setting has its own bench, `threshold_high`, which took 96.8 s of
CPU time a run when it was timed (commit 09c3a94). In run 8 its error
against 9.5 uA ran from -0.326 uA to +0.344 uA at tt and from -0.366 uA to
+0.268 uA at ss_cold over 8 samples each. The offset bench now reads no
device by name, and its 150 runs took 1,455 s of CPU time against 1,401 s
for the former search on the same samples (design note 6.1).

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
sign-off. While rows stand in `signoff/pending`, its verdict is
`SIGNOFF OPEN`. Longer runs sit outside CI: `make crossings` runs every
bench once at the crossings of the ranges, `make mismatch` runs the dark
offset over 200 samples and the threshold over 30, `make calibration` runs
200 noisy calibrations of the model at ss_hot, `make flow` runs the
OpenROAD flow alone, and `make plots` draws the datasheet's plots from the
last `make check` and `make mismatch`.

## 4 Contents

The project is laid out as follows.

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block: tia, clamp, postamp, comparator, dac, bias, afe_core, channel |
| layout | klayout.db script that draws afe_core from the kit's Magic device generators, and its picture |
| rtl | cal_ctrl and its d_cosim wrapper |
| model | real-number SystemVerilog model of the channel and its impulse-response testbench |
| benches | ngspice decks of the sign-off benches and cal_ctrl.inc around the logic; `model/` holds the block decks that fit the model, `logic/` the testbenches of cal_ctrl around it and alone |
| flow | OpenROAD flow configuration, constraints and run script of cal_ctrl |
| gratia | Python measurements that the benches run after ngspice, the model fit and its benches, the mismatch spread, the plots and the results tables |
| signoff | sign-off configurations of the channel and the drawn core, locked limits and the pending list |
| sweeps | configurations of the crossings run and of the model's noisy calibrations |
| tests | unit tests, the Icarus testbench of cal_ctrl, test inputs in `cases/` and the planted faults |
| doc | datasheet, design review table, design notes, the plots and the layout picture |
