# gratia

gratia is the receiver channel of one flash LiDAR pixel on the SKY130 1.8 V
devices. It turns the avalanche photodiode's current pulse into a STOP edge.
An inverter-feedback regulated-cascode (RGC) TIA with a MOS load and its
matched dark replica feed a resistor-loaded post-amplifier and a
continuous-time comparator with hysteresis. The threshold is a current, set
at the replica's input by a 6-bit DAC of 0.5 uA, and the calibration logic
finds the dark trip code at every wake and adds 5 uA to it.

## 1 Block diagram

```
                  +---------+ OUTM  +---------+ VP,VN +------------+ CMP
 detector --IN-+->|  tia    |------>|         |------>| comparator |--+--[and2]-- STOP
 (1 pF, 100R)  |  +---------+       | postamp |       |   + hyst   |  |     |
            [clamp]                 |         |       +------------+  |   ARMED
                  +---------+ OUTR  |         |             ^ HYST_EN |     |
 dummy det. -INR+>|  tia    |------>|         |             |         v     |
 [dac]+[ped]----+ | replica |       +---------+       +--------------------------+
   ^ DAC[9:0]     +---------+                         | cal_ctrl (SystemVerilog) |<-- EN, CLK, CAL_SKIP
   +--------------------------------------------------|                          |--> ARMED, CODE, CAL_FAIL
                                                      +--------------------------+
 IBIAS --> [bias] --> NSINK, PINV, VLOAD, VCLAMP, NTAIL, ICMP, IDAC; PD from cal_ctrl
```

## 2 Results

The first table holds every row of the specification and of the project at
the five locked corners, and the second the figures that the design review
asks the benches to print. Every figure comes from the transistor schematic
with estimated wire loads, because the core is not drawn yet, and the noise
is a `.noise` estimate. The threshold rows run 8 fixed-seed mismatch samples
at each corner. The model, logic, reset and flow rows are not built yet and
show as not run. Rows that are not met, and parts not built yet, are listed
in `signoff/pending`.

One threshold run at ss_hot takes 120 s of wall time on an idle machine
(`signoff sim signoff/gratia.toml threshold --corner ss_hot --samples 0` on
commit 6d9cc72). The whole `signoff run` of run 1 took 1088 s on 8 cores.
The CI run of commit 2381ff6 (`bash .ci/run` on a clean clone with an empty
HOME) gave the same figures, digit for digit, and took 1112 s in all.

<!-- results begin: written by gratia/report.py -->
The rows below are the figures of run 1 (`signoff run signoff/gratia.toml` on commit 6d9cc72, 2026-12-20, 1088 s wall on 8 cores). Each cell is the worst value at that corner.

| Row | Figure | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| transimpedance | ac.zt_dbohm | ≥ 66 | dBohm | 76.9 | 78.94 | 78.82 | 75.6 | 75.36 |
| bandwidth | ac.bw_mhz | ≥ 220 | MHz | 1052 | 979.4 | 951.8 | 1078 | 1030 |
| noise | noise.in_rms_ua | ≤ 0.3 | uA | 0.2398 | 0.2226 | 0.2371 | 0.2395 | 0.2508 |
| threshold_error | threshold.error_ua | ≤ 1 | uA | 0.3799 (worst of 8) | 0.5687 (worst of 8) | 0.4097 (worst of 8) | 0.378 (worst of 8) | 0.3527 (worst of 8) |
| threshold_error_uncalibrated | threshold.error_uncal_ua | printed (stretch) | uA | 6.604 (worst of 8) | 6.43 (worst of 8) | 5.678 (worst of 8) | 7.495 (worst of 8) | 7.162 (worst of 8) |
| function_typical | channel.stop_edges_pulse | ≥ 1 and ≤ 1 |  | 1 | – | – | – | – |
| function | channel.stop_edges_pulse | ≥ 1 and ≤ 1 |  | 1 | 1 | 1 | 1 | 1 |
| dark | channel.stop_edges_dark | ≤ 0 |  | 0 | 0 | 0 | 0 | 0 |
| stability | step.overshoot_pct | ≤ 20 | % | 5.755 | 6.069 | 9.409 | 2.232 | 4.921 |
| stability_replica | step.overshoot_replica_pct | ≤ 20 | % | 8.993 | 7.558 | 10.33 | 6.783 | 9.408 |
| overload_recovery | overload.rearm_ns | ≤ 50 (stretch) | ns | 21 | 24.65 | 24.22 | 15.9 | 2.136 |
| transimpedance_stretch | ac.zt_dbohm | ≥ 70 (stretch) | dBohm | 76.9 | 78.94 | 78.82 | 75.6 | 75.36 |
| wake_time | channel.wake_us | ≤ 1.5 | us | 1.175 | 1.175 | 1.175 | 1.175 | 1.175 |
| startup | startup.settle_ns | ≤ 300 | ns | 163.9 | 168.5 | 173.4 | 153.7 | 158.5 |
| active_power | power.active_mw | ≤ 5.4 | mW | 2.775 | – | – | – | – |
| sleep_current | power.sleep_ua | ≤ 2 | uA | – | – | – | – | 1.263 |
| model_bandwidth | model.bw_error_pct | ≤ 10 | % | not run | not run | not run | not run | not run |
| logic_bench | logic.failures | ≤ 0 |  | not run | – | – | – | – |
| logic_reset | reset.unknown_outputs | ≤ 0 |  | not run | – | – | – | – |
| flow_setup | flow.setup_slack_ns | ≥ 0 | ns | not run | – | – | – | – |
| flow_hold | flow.hold_slack_ns | ≥ 0 | ns | not run | – | – | – | – |
| flow_violations | flow.route_violations | ≤ 0 |  | not run | – | – | – | – |
| sleep_clamp | overload.sleep_in_margin_mv | ≥ 0 | mV | 756.4 | 480 | 512.6 | 983 | 1030 |
| booster_current | startup.inverter_ua | ≥ 100 | uA | 193.8 | 148.1 | 176 | 201.3 | 217.5 |

The same run printed the following figures for the design review, as a range over the mismatch samples where there are any.

| Figure | Finding | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| ac.rload_ohm | R1 | ohm | 1941 | 2178 | 2400 | 1695 | 1884 |
| startup.inverter_ua | R3, S2 | uA | 193.8 | 148.1 | 176 | 201.3 | 217.5 |
| startup.m1_gate_v | R3 | V | 1.213 | 1.37 | 1.251 | 1.174 | 1.058 |
| startup.load_vsd_over_vov | R2 |  | 0.4374 | 0.4988 | 0.4619 | 0.4351 | 0.398 |
| startup.m1_margin_v | R3 | V | 0.7521 | 0.5336 | 0.4806 | 1.015 | 0.9797 |
| startup.sink_margin_v | R3 | V | 0.3431 | 0.45 | 0.3104 | 0.3861 | 0.2537 |
| startup.ni_margin_v | R3 | V | 1.131 | 1.31 | 1.152 | 1.113 | 0.9609 |
| startup.pi_margin_v | R3 | V | 0.3557 | 0.07821 | 0.116 | 0.6064 | 0.6387 |
| startup.pair_margin_v | R3 | V | 0.8021 | 0.8517 | 0.793 | 0.8286 | 0.7799 |
| startup.tail_margin_v | R3 | V | 0.4463 | 0.2619 | 0.199 | 0.703 | 0.6467 |
| threshold.dark_trip_code | R5 |  | 13 to 26 | 13 to 29 | 15 to 27 | 12 to 25 | 12 to 23 |
| threshold.error_signed_ua | R4 | uA | -0.3799 to 0.2241 | -0.5687 to 0.2109 | -0.4097 to 0.0714 | -0.378 to 0.3662 | -0.1395 to 0.3527 |
| power.sleep_vibias_v | R9 | V | 0.003909 | not run | not run | not run | 0.003819 |
<!-- results end -->

## 3 Use

The first command installs the Python packages and builds the logic's
co-simulation library, and the second runs the unit tests and the sign-off.

```
python3 -m pip install -r requirements.txt && make cosim
make check
```

`make check` needs `signoff`, the sign-off command of this machine, as well
as ngspice 45, Verilator and Icarus Verilog. Only a last line of
`SIGNOFF PASS` from `signoff run` is sign-off. While rows stand in
`signoff/pending`, its verdict is `SIGNOFF OPEN`.

## 4 Contents

The project is laid out as follows.

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block: tia, clamp, postamp, comparator, dac, bias, afe_core, channel |
| rtl | cal_ctrl and its d_cosim wrapper |
| benches | ngspice decks of the sign-off benches, and cal_ctrl.inc around the logic |
| gratia | Python measurements that the benches run after ngspice, and the results table |
| signoff | sign-off configuration, locked limits and the pending list |
| tests | unit tests of the measurements and the Icarus testbench of cal_ctrl |
| doc | design review table and design notes |
