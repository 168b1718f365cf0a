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

The table holds every row of the specification and of the project at the
five locked corners. Every figure comes from the transistor schematic with
estimated wire loads, because the core is not drawn yet. The noise is a
`.noise` estimate. The model, logic, reset and flow rows are not built yet
and show as not run.

<!-- results begin: written by gratia/report.py -->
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
