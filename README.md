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

The channel configuration is run with the core (both TIAs, the clamp and
the postamp) simulated from its drawn layout, extracted for capacitance
only, and with the comparator, DAC, bias block and logic interface from
their schematics. The noise is a `.noise` estimate. The threshold rows run 8
fixed-seed mismatch samples at each corner, and the offset rows 30. The
model, logic, reset and flow rows are not built yet and show as not run.
Rows that are not met, and parts not built yet, are listed in
`signoff/pending`.

### 2.1 Drawn core

<!-- results begin: written by gratia/report.py -->
<!-- results end -->

The core's own configuration, `signoff/afe_core.toml`, holds the drawn core
to its bandwidth alone, and requires zero DRC errors in the kit's KLayout
deck and in Magic, and an LVS match with netgen.

<!-- core begin: written by gratia/report.py -->
<!-- core end -->

### 2.2 Schematic

The same rows with the core's schematic in place of its extraction. No
estimated wire loads remain in the core's cells, so these figures are those
of the bare schematic.

<!-- schematic begin: written by gratia/report.py -->
<!-- schematic end -->

### 2.3 Crossings

### 2.4 Mismatch

## 3 Use

The first command installs the Python packages, builds the logic's
co-simulation library and draws the core, and the second runs the unit tests
and the sign-off of both configurations.

```
python3 -m pip install -r requirements.txt && make cosim layout
make check
```

`make check` needs `signoff`, the sign-off command of this machine, as well
as ngspice 45, Verilator, Icarus Verilog, Magic, netgen and the klayout
Python module (`$PYTHON_EXE`). Only a last line of `SIGNOFF PASS` from
`signoff run` is sign-off. While rows stand in `signoff/pending`, its
verdict is `SIGNOFF OPEN`. Two longer runs sit outside CI: `make crossings`
runs every bench once at the crossings of the ranges, and `make mismatch`
runs the dark offset over 200 samples and the threshold over 30.

## 4 Contents

The project is laid out as follows.

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block: tia, clamp, postamp, comparator, dac, bias, afe_core, channel |
| layout | klayout.db script that draws afe_core from the kit's Magic device generators, and its picture |
| rtl | cal_ctrl and its d_cosim wrapper |
| benches | ngspice decks of the sign-off benches, and cal_ctrl.inc around the logic |
| gratia | Python measurements that the benches run after ngspice, the mismatch spread and the results tables |
| signoff | sign-off configurations of the channel and the drawn core, locked limits and the pending list |
| sweeps | configuration of the crossings run |
| tests | unit tests of the measurements, the Icarus testbench of cal_ctrl, and the planted faults |
| doc | design review table, design notes and the layout picture |
