.. ===========================================================================
..  datasheet.rst    receiver channel datasheet
.. ===========================================================================

gratia receiver channel
=======================

1 Description
-------------

gratia is the receiver channel of one flash LiDAR pixel on the SKY130 1.8 V
devices. It takes the current pulse of an avalanche photodiode at IN and
gives one STOP edge for each return above its threshold. An
inverter-feedback regulated-cascode (RGC) TIA with a MOS load converts the
current, a matched dark replica of the TIA sets the reference, and a
resistor-loaded post-amplifier drives a continuous-time comparator with
hysteresis. The threshold is a current: a 6-bit DAC of 0.5 uA LSB and a
pedestal sink act at the replica's input, and the calibration logic finds
the dark trip code at every wake and adds 5 uA to it, or 6.5 uA, 8 uA or
9.5 uA as THR selects. Between frames the channel is powered down.

2 Block diagram
---------------

The channel contains the blocks below. Every analog block is a hand-written
SPICE subcircuit on the kit's devices. The core (both TIAs, the dummy
detector, the clamp and the post-amplifier) is drawn and extracted, and the
comparator, DAC, bias block and logic interface are simulated from their
schematics.

.. code-block:: text

                     +---------+ OUTM  +---------+ VP,VN +------------+ CMP
   detector --IN-+-->|  tia    |------>|         |------>| comparator |--+--[and2]-- STOP
   (1 pF, 100R)  |   +---------+       | postamp |       |   + hyst   |  |     |
              [clamp]                  |         |       +------------+  |   ARMED
                     +---------+ OUTR  |         |             ^ HYST_EN |     |
   dummy det. -INR-->|  tia    |------>|         |             |         v     |
   [dac]+[ped]---+   | replica |       +---------+       +--------------------------+
     ^ DAC[9:0],     +---------+                         | cal_ctrl (SystemVerilog) |<-- EN, CLK, CAL_SKIP, THR[1:0]
     | BANK[1:0]                                         |                          |--> ARMED, CODE, CAL_FAIL
     +---------------------------------------------------|                          |
                                                         +--------------------------+
   IBIAS --> [bias] --> NSINK, PINV, VLOAD, VCLAMP, NTAIL, ICMP, IDAC; PD from cal_ctrl

3 Pins
------

The channel's pins are listed in the following table. The logic pins meet
cal_ctrl through kit buffers (sky130_fd_sc_hd__buf_2).

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 62

   * - Pin
     - Direction
     - Domain
     - Description
   * - VDD, VSS
     - supply
     - analog
     - 1.62 V to 1.98 V
   * - IN
     - input
     - analog
     - detector anode; the return current flows into the channel
   * - INR
     - input
     - analog
     - replica input, brought out for test currents; left open in use
   * - IBIAS
     - input
     - analog
     - 10 uA reference current into the pin
   * - CLK
     - input
     - logic
     - 20 MHz clock
   * - EN
     - input
     - logic
     - asynchronous; high wakes and calibrates the channel, low powers it down
   * - RST_N
     - input
     - logic
     - asynchronous reset of the logic, low at power-on; the only input that clears the stored trip code
   * - CAL_SKIP
     - input
     - logic
     - high loads the nominal code 36 without a search
   * - REUSE
     - input
     - logic
     - high loads the stored trip code plus 10 without a search; with no code stored, or after a CAL_FAIL, the wake searches; CAL_SKIP takes precedence
   * - THR[1:0]
     - input
     - logic
     - threshold above the dark trip point: 5 uA (00), 6.5 uA (01), 8 uA (10) and 9.5 uA (11); taken at the first clock edge of each wake and held until the next, so it must be steady from EN rising to that edge
   * - STOP
     - output
     - logic
     - rises once for each return above the threshold while ARMED
   * - ARMED
     - output
     - logic
     - calibrated and armed
   * - CODE[5:0]
     - output
     - logic
     - threshold code in use
   * - CAL_FAIL
     - output
     - logic
     - the dark trip code was 0 or above 53, so no threshold can be set; ARMED stays low

4 Operating conditions
----------------------

Every figure in section 5 holds over the conditions in the following table.
The five corners of the sign-off run are tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V,
85 C), with the poly resistors and capacitors at their high values at the
slow corners and their low values at the fast ones.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - IBIAS
     -
     - 10
     -
     - uA
   * - CLK frequency
     -
     - 20
     -
     - MHz
   * - Detector capacitance, in series with 100 ohm
     -
     - 1
     -
     - pF

5 Electrical characteristics
----------------------------

The figures below are the least, typical (tt) and greatest values over the
five corners of run 8, the CI sign-off run of commit 7144093. The core is
simulated from its drawn layout, extracted for capacitance only, and the
comparator, DAC, bias block and logic interface from their schematics, so
"extracted" in the source column means that netlist. Figures taken over
fixed-seed mismatch samples give the worst sample of each corner. The noise
figures are estimates from ``.noise``, because ngspice has no periodic noise
analysis and its devices are silent in a transient.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 9 30

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Transimpedance, detector to VP - VN
     - 74.89
     - 76.38
     - 78.30
     - dBohm
     - extracted
   * - Bandwidth, -3 dB, 1 pF detector
     - 322.2
     - 376.8
     - 430.8
     - MHz
     - extracted
   * - Bandwidth to the comparator's first-stage loads
     - 256.3
     - 300.1
     - 348.1
     - MHz
     - extracted
   * - Input-referred noise, 1 MHz to 220 MHz
     - 0.157
     - 0.181
     - 0.198
     - uA rms
     - extracted, .noise estimate
   * - Input-referred noise at the decision node, 1 MHz to 3 GHz
     - 0.255
     - 0.307
     - 0.340
     - uA rms
     - extracted, .noise estimate
   * - Threshold error after calibration, against 5 uA
     -
     - 0.310
     - 0.474
     - uA
     - extracted, 8 samples a corner
   * - Threshold error after calibration, against 9.5 uA (THR = 11)
     -
     - 0.344
     - 0.366
     - uA
     - extracted, 8 samples at tt and ss_cold
   * - Threshold error with the nominal code, no search
     -
     - 3.34
     - 4.63
     - uA
     - extracted, 8 samples a corner
   * - Hysteresis, input-referred
     - 1.72
     - 2.10
     - 2.87
     - uA
     - extracted, 8 samples a corner
   * - Pulse threshold, least firing 3.8 ns return in 0.5 uA steps
     - 5.5
     - 5.5
     - 6.0
     - uA
     - extracted, walk bench
   * - Double-pulse resolution, two 10 uA returns
     - 6
     - 6
     - 6
     - ns
     - extracted, walk bench
   * - Dark trip code, mean of 30 samples
     - 26.26
     - 28.13
     - 29.75
     - code
     - extracted, DC operating points
   * - Dark trip code, sigma of 30 samples
     - 3.54
     - 3.94
     - 4.39
     - code
     - extracted, DC operating points
   * - Step overshoot, main TIA
     - 0.17
     - 0.21
     - 0.23
     - %
     - extracted
   * - Step overshoot, replica TIA
     - 0.24
     - 0.29
     - 0.75
     - %
     - extracted
   * - Bias start-up to 1 % of every line
     - 168
     - 229
     - 255
     - ns
     - extracted
   * - Wake time, EN to ARMED, 20 MHz clock
     - 1.175
     - 1.175
     - 1.175
     - us
     - extracted, logic in d_cosim
   * - STOP latency, 10 uA return
     - 2.26
     - 2.57
     - 2.92
     - ns
     - extracted
   * - STOP latency, 2 mA return
     - 0.71
     - 0.84
     - 1.04
     - ns
     - extracted
   * - Walk of STOP's leading edge, 10 uA to 2 mA
     - 1.57
     - 1.71
     - 1.86
     - ns
     - extracted, walk bench
   * - Rearm after a 2 mA, 20 ns overload (stretch row, 50 ns)
     - 3.8
     - 5.0
     - 5.7
     - ns
     - extracted
   * - Active power, armed and dark
     -
     - 2.88
     - 3.33
     - mW
     - extracted, tt and ff_hot only
   * - Power-down supply current
     -
     - 0.013
     - 1.11
     - uA
     - extracted, tt and ff_hot only
   * - Model bandwidth less transistor bandwidth
     - 0.06
     - 1.84
     - 5.27
     - %
     - model against extracted
   * - Core area
     -
     - 30,237
     -
     - um2
     - layout

The STOP latency runs from the start of the return, whose current reaches
its peak 1.25 ns later at 10 uA and 1 ns later at 2 mA, to STOP at half the
supply. The walk bench takes its returns with the clock stopped once ARMED
is high. STOP's width rises with the peak from the least firing return to
206 uA at every corner, which is the range over which it measures the
peak (design note 6.4). The threshold settings of THR are listed in
section 6.

6 Wake and calibration
----------------------

EN is synchronised by two flops, and every other flop is reset while the
synchronised EN is low. A search and CAL_SKIP share one ending, so the
comparator state left by a search can never reach STOP. The phases after
EN rises are listed in the following table, in cycles of the 20 MHz clock.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Phase
     - Cycles
     - Action
   * - EN synchroniser
     - 2
     - PD falls on the third clock edge after EN
   * - Wake wait
     - 6
     - bias lines and TIA outputs settle (at most 255 ns to 1 %), with the
       booster's bias resistors bypassed
   * - Search
     - 12
     - six bits from code 32 down, the trial code set on a rising edge and
       CMP sampled on the falling edge 1.5 cycles later, with hysteresis off
       and the comparator band-limited to about 20 MHz
   * - Code load
     - 1
     - the trip code plus 10, formed in 7 bits; a trip code of 0 or above
       53 raises CAL_FAIL and loads 63
   * - HYST_EN
     - 1
     - hysteresis, the half-unit cell and the threshold bank that THR
       selects turn on, the band limit is released, and the booster's bias
       resistors rise to 80 kohm
   * - ARMED
     - 1
     - STOP follows CMP; ARMED stays low after CAL_FAIL

The first search sample falls 375 ns after PD falls at every corner, and
EN to ARMED takes 1.175 us. With CAL_SKIP high the search is left out and
code 36 is loaded, and EN to ARMED takes 0.575 us (tt and ss_cold). EN
falling clears ARMED at once, through a gate on the raw EN, and PD rises
two to three clock edges later.

THR[1:0] is taken on the first clock edge of each wake and held until the
next, so a change while armed waits for the next wake. The bank adds the
currents below at INR, which the DAC block run gives at tt in run 8. The
threshold error against 5 uA and against 9.5 uA is given in section 5. The
two middle settings were not measured on the whole channel.

.. list-table::
   :header-rows: 1
   :widths: 15 25 30 30

   * - THR
     - Threshold (uA)
     - Bank units
     - Added at INR, tt (uA)
   * - 00
     - 5.0
     - none
     - 0
   * - 01
     - 6.5
     - BANK0, 3 units
     - 1.4995
   * - 10
     - 8.0
     - BANK1, 6 units
     - 2.9990
   * - 11
     - 9.5
     - both, 9 units
     - 4.4985

7 Calibration statistics
------------------------

The spread of the calibration comes from the two runs in the following
table. Mismatch moves the dark trip code, and noise moves the last
decisions of one search.

.. list-table::
   :header-rows: 1
   :widths: 38 12 10 10 30

   * - Run
     - Samples
     - Mean
     - Sigma
     - Result
   * - Dark trip code at tt, ``make mismatch``, commit e3d176a
     - 200
     - 27.97
     - 4.29
     - 14.51 to 40.56, no CAL_FAIL
   * - Dark trip code at ff_hot, same run
     - 200
     - 26.32
     - 3.97
     - 13.19 to 37.71, no CAL_FAIL
   * - Threshold error at ss_cold, same run (uA)
     - 30
     - 0.152
     - 0.096
     - at most 0.321 uA
   * - CODE of the model at ss_hot with noise, ``make calibration``, commit 971c947
     - 200
     - 37.995
     - 0.07
     - 38 in 199 wakes, 37 in one

The mismatch run used the offset bench's former bisection, which agrees
with the present search within 0.09 code. The valid trip codes 1 to 53 lie
6.1 sigma from the mean at tt. The model's calibrations ran at its own
offset, whose dark trip point lay at code 28.39, with the
noise of the block runs' ``.noise`` at ss_hot (11.9 pA per root hertz at the
detector and 20.7 nV per root hertz at the comparator input). The one low
code needed noise of 0.39 LSB at the decision of code 28. The histogram in
section 11 shows the mismatch runs.

8 Channel model
---------------

The real-number model ``model/gratia_channel.sv`` holds the analog chain as
state equations, stepped every 1 ps by semi-implicit Euler, each state
taking the values already updated in the same step. Icarus and Verilator
give the same record to the last printed digit (``tests/test_model.py``).
Its parameters are fitted at each corner by ``gratia/model.py`` to block
runs of the drawn core alone (read at OUTM, OUTR, VP and VN), the
comparator alone and the DAC alone, and written as the package
``channel_params``. No parameter comes from a run of the whole chain. The
model contains the following parts.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Part
     - Equations
     - Fitted from
   * - Detector
     - 1 pF behind 100 ohm, as the bench's detector model
     - fixed
   * - RGC input and TIA
     - IN node C_IN, common-gate M1 of GM_M1 and G_M1, booster gain
       A_BOOST with time constant TAU_BOOST, MOS load R_LOAD with C_LOAD
     - input impedance and detector-to-(OUTM - OUTR) transfer, 20 MHz to
       3 GHz
   * - Replica
     - the same TIA with its dummy detector, fed by the DAC and pedestal
     - shares the TIA fit
   * - Postamp
     - gain A_POST and pole TAU_POST behind an output impedance R_POST
       parallel to C_POST
     - (VP - VN) over (OUTM - OUTR), and VP - VN for a current between VN
       and VP
   * - Comparator input
     - R_COMPARATOR in series with C_COMPARATOR from VP to VN
     - input admittance of the comparator alone, armed
   * - Comparator first stage
     - gain A_FIRST, time constant TAU_ARMED or TAU_SEARCH by HYST_EN
     - first-stage loads of the comparator alone
   * - Decision and hysteresis
     - rising trip at V_OFFSET_SEARCH or V_OFFSET_ARMED, falling trip
       V_HYSTERESIS lower while HYST_EN is high
     - bisected operating points and slow ramps of the comparator alone
   * - Offset
     - I_OFFSET added to the detector current
     - VP - VN of the dark core over its transimpedance
   * - DAC
     - I_LSB a unit, I_HALF with HYST_EN, the bank's I_BANK_LOW and I_BANK_HIGH
       as THR selects, less I_PEDESTAL
     - DAC alone with INR held at the replica's input level
   * - Noise
     - white NOISE_CURRENT at the detector and NOISE_VOLTAGE at the
       comparator input, on only where the run asks for it
     - .noise of the core (1 MHz to 220 MHz) and of the comparator inside
       its band limit
   * - Power-down
     - every node discharged and CMP low while PD is high
     -

The fitted parameters at tt in run 8 include C_IN of 0.53 pF, GM_M1 of
2.1 mS with a booster gain of 59 and a time constant of 1.25 ns, R_LOAD of
1676 ohm, A_POST of 3.97 behind 6.9 kohm and 25 fF, a comparator input of
11 fF behind 2.1 kohm, an LSB of 0.5045 uA, a half-unit cell of 0.197 uA
and bank lines of 1.4995 uA and 2.9990 uA. The model's bandwidth agrees
with the transistors' within 1.8 % at tt and 5.3 % at ss_cold (README,
section 2.6).

9 Calibration logic
-------------------

cal_ctrl (``rtl/cal_ctrl.sv``) is synthesisable SystemVerilog. It is
checked by three benches: the logic bench around the model (93 cases, no
failed check in run 8), a reset test in Icarus (no output bit unknown after
reset) and the stock OpenROAD flow on sky130_fd_sc_hd. The flow's results
in run 8 are listed in the following table. Each corner is timed alone
with 5 % early and late derates.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow (ss_100C_1v60)
     - Fast (ff_n40C_1v95)
     - Reported
   * - Setup slack (ns)
     - 13.03
     - 14.16
     - 13.03
   * - Hold slack (ns)
     - 0.297
     - 0.090
     - 0.090
   * - Detailed-route and antenna violations
     -
     -
     - 0
   * - Standard cells
     -
     -
     - 282

The setup figure is set by the 25 ns bound on EN to ARMED, and register
paths have more slack.

10 Faults caught by sign-off
----------------------------

The sign-off run plants each fault below in a copy of the project and
requires the named check to fail. The configuration of the drawn core
(``signoff/afe_core.toml``) holds the layout fault.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Patch
     - Slip
     - Caught by
   * - band_limit_enables_swapped
     - the comparator's band-limit gates take swapped enables
     - decision_bandwidth row (ac bench)
   * - decision_wire_load_doubled
     - wire loads of 25 fF on VP and VN in the channel, which the extracted
       core already holds
     - model_bandwidth row (model bench)
   * - six_bit_sum
     - the sum of the trip code and 10 formed in 6 bits
     - logic_sequence row (logic bench)
   * - replica_well_on_vss
     - the replica M1's p-well tied to VSS in the layout
     - LVS of the drawn core

11 Plots
--------

The plots below are drawn by ``gratia/plots.py`` from the runs that each
caption names.

.. figure:: transimpedance.png

   Transimpedance from the detector current to VP - VN at the five corners
   (run 5, CI sign-off of commit 54367c1).

.. figure:: channel_transient.png

   Channel transient at tt from EN rising through wake, search and arming
   to STOP for a 10 uA return (``make channel`` on commit 54367c1).

.. figure:: trip_code_histogram.png

   Dark trip code over 200 mismatch samples at tt and at ff_hot
   (``make mismatch``, commit e3d176a).

.. figure:: afe_core.png

   Layout of the drawn core (``make picture``).
