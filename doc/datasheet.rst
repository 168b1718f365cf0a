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
9.5 uA as THR selects. The code of the last good search is kept through
power-down, so a wake with REUSE high arms in 0.575 us without a search.
STOP stays high while the return lies above the falling trip point, and
its width corrects the walk of the leading edge for returns up to 206 uA.
Between frames the channel is powered down.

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
     +---------------------------------------------------|                          |<-- RST_N, REUSE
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
   * - IBIAS, from an ideal source
     -
     - 10
     -
     - uA
   * - Capacitance on the IBIAS line outside the channel
     -
     - 0
     -
     - pF
   * - Load on STOP
     -
     - 5
     -
     - fF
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

Two figures depend on the last rows of the table. PD holds IBIAS at VSS, so
at a wake the 10 uA must first charge any capacitance on the IBIAS line to
the reference diode's gate voltage before the bias lines can settle, and
the bias start-up of section 5 is longer by that time, while the wake wait
of section 6 is a fixed count of clock cycles and does not lengthen. STOP
is driven by one sky130_fd_sc_hd__and2_1, whose delay grows with its load,
so the STOP latency of section 5 and the delays of section 7.3 hold into
5 fF and are longer into a larger load, such as a buffer input and its wire.

5 Electrical characteristics
----------------------------

The figures below are the least, typical (tt) and greatest values over the
five corners of run 9, the CI sign-off run of commit f851283, which run 10 (commit 4d9ac73) repeated with the same figures. The core is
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
     - 0.316
     - 0.460
     - uA
     - extracted, 8 samples a corner
   * - Threshold error after calibration, against 9.5 uA (THR = 11)
     -
     - 0.380
     - 0.716
     - uA
     - extracted, 8 samples at tt and ss_cold
   * - Threshold error with the nominal code, no search
     -
     - 4.70
     - 5.50
     - uA
     - extracted, 8 samples a corner
   * - Hysteresis, input-referred
     - 1.69
     - 2.10
     - 2.95
     - uA
     - extracted, 8 samples a corner
   * - Pulse threshold, least firing 3.8 ns return in 0.25 uA steps
     - 5.5
     - 5.5
     - 5.75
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
   * - Bias start-up to 1 % of every line, ideal IBIAS source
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
   * - Wake time with REUSE and a stored code
     - 0.575
     - 0.575
     - 0.575
     - us
     - extracted, logic in d_cosim
   * - STOP latency, 10 uA return, into 5 fF
     - 2.26
     - 2.57
     - 2.91
     - ns
     - extracted
   * - STOP latency, 2 mA return, into 5 fF
     - 0.71
     - 0.84
     - 1.03
     - ns
     - extracted
   * - Walk of STOP's leading edge, 10 uA to 2 mA
     - 1.51
     - 1.65
     - 1.80
     - ns
     - extracted, walk bench
   * - Walk left after the width correction, 10 uA to 206 uA
     - 0.012
     - 0.018
     - 0.026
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
peak (design note 6.4). The threshold settings of THR, the walk
correction and the drift of a stored code are given in section 7.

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
     - bias lines and TIA outputs settle (at most 255 ns to 1 % with IBIAS
       from an ideal source, and longer with capacitance on the IBIAS
       line), with the booster's bias resistors bypassed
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
EN to ARMED takes 1.175 us. EN falling clears ARMED at once, through a gate
on the raw EN, and PD rises two to three clock edges later. RST_N low
clears ARMED in the same way and resets every flop, the store included.

A good search writes its dark trip code into a store that EN low and
power-down keep. With REUSE high and a code stored, the search is left out
and the stored code plus 10 is loaded after the wake wait. With CAL_SKIP
high the nominal code 36 is loaded in the same place. CAL_SKIP takes
precedence over REUSE. A CAL_FAIL empties the store, so the next wake
searches even with REUSE high, and EN dropped during a search leaves the
last good code in the store. Both short wakes share the search's ending,
so HYST_EN rises one edge after the code and ARMED one edge after that.

7 Ranging
---------

Every figure in this section comes from transistor runs of the channel,
with the core extracted and the other blocks simulated from their
schematics. The wakes, trip points and walk are transients with the logic
in d_cosim, the drift comes from DC operating points, and the bank currents
come from the DAC block alone.

7.1 Wakes
~~~~~~~~~

The channel wakes in one of three ways, listed in the following table. The
times run from EN rising to ARMED with the bench's clock phase (EN 24.5 ns
before a rising clock edge). EN rising just after an edge adds up to one
clock period. The search and CAL_SKIP times are those of the channel
benches, and the reuse time is that of the reuse bench, which searches,
sleeps for 1 us and wakes with REUSE high (``signoff sim
signoff/gratia.toml reuse`` at the five corners on commit 68eab60).

.. list-table::
   :header-rows: 1
   :widths: 18 22 20 12 28

   * - Wake
     - Inputs at the wake
     - Code loaded
     - Clock edges
     - EN to ARMED
   * - Search
     - REUSE and CAL_SKIP low, or REUSE high with no code stored
     - search result plus 10
     - 24
     - 1.175 us at every corner
   * - Reuse
     - REUSE high, a code stored, CAL_SKIP low
     - stored code plus 10
     - 12
     - 0.575 us at every corner
   * - CAL_SKIP
     - CAL_SKIP high
     - 36
     - 12
     - 0.575 us (tt and ss_cold)

On the reuse wake the channel loaded the same code as its search at every
corner, and no STOP edge came from either arming. The comparator's wake
transient, a CMP pulse soon after PD falls, ended 314 ns (ss_cold) to
450 ns (ff_hot) before ARMED rose.

7.2 Threshold settings
~~~~~~~~~~~~~~~~~~~~~~

THR[1:0] is taken on the first clock edge of each wake and held until the
next, so a change while armed waits for the next wake, and a reuse wake
takes the new setting with the stored code. The bank adds the currents
below at INR, which the DAC block run gives at tt in run 9. The measured
trip points come from the threshold_select bench, which calibrates the
whole channel from settled bias once at each setting in one run at tt
(commit 59a1fe4). The four trips lie in the same 2 ns step of their ramps,
which resolves 0.016 uA.

.. list-table::
   :header-rows: 1
   :widths: 10 16 22 24 28

   * - THR
     - Threshold (uA)
     - Bank units
     - Added at INR, tt (uA)
     - Calibrated trip point, tt (uA)
   * - 00
     - 5.0
     - none
     - 0
     - 5.164
   * - 01
     - 6.5
     - BANK0, 3 units
     - 1.4995
     - 6.664
   * - 10
     - 8.0
     - BANK1, 6 units
     - 2.9990
     - 8.164
   * - 11
     - 9.5
     - both, 9 units
     - 4.4985
     - 9.664

The threshold error over mismatch and corners at 5 uA, and at 9.5 uA at tt
and ss_cold, is given in section 5.

7.3 Delay and width
~~~~~~~~~~~~~~~~~~~

STOP rises a delay after the start of a return that falls as the peak
grows, and stays high while the signal lies above the falling trip point.
The walk bench sends 16 returns of 3.8 ns FWHM from 6.85 uA to 2 mA, in two
interleaved sets, into the armed channel, with a breakpoint every 100 ps
over each return so that halving the step moves no delay or width by more
than 7 ps (design note 6.6). The figures in the following table and the
plot in section 12 come from ``make walk-table`` on commit ff2feab.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Pulse threshold, 0.25 uA steps (uA)
     - 5.5
     - 5.5
     - 5.75
     - 5.5
     - 5.5
   * - Double-pulse resolution, two 10 uA returns (ns)
     - 6
     - 6
     - 6
     - 6
     - 6
   * - Delay at 10 uA, STOP into 5 fF (ns)
     - 2.542
     - 2.701
     - 2.904
     - 2.253
     - 2.496
   * - Delay at 2 mA, STOP into 5 fF (ns)
     - 0.890
     - 1.041
     - 1.102
     - 0.738
     - 0.846
   * - Raw walk, 10 uA to 2 mA (ns)
     - 1.651
     - 1.660
     - 1.802
     - 1.514
     - 1.650
   * - Width at 10 uA (ns)
     - 4.285
     - 4.461
     - 4.277
     - 4.173
     - 4.354
   * - Width at 206 uA (ns)
     - 6.966
     - 7.116
     - 7.220
     - 6.597
     - 7.067
   * - Width at 2 mA (ns)
     - 7.855
     - 8.392
     - 8.200
     - 7.631
     - 7.485

The width rises with the peak from the least firing return to 206 uA at
every corner, dips at 301 uA where M1 cuts off, and stays within about
0.4 ns above 938 uA (design note 6.4). It measures the peak over 10 uA to
206 uA only.

7.4 Walk correction
~~~~~~~~~~~~~~~~~~~

The delay is corrected from STOP's width over 10 uA to 206.48 uA. The
correction of the following table, made at tt from the walk bench's set A
and written by ``make walk-table`` on commit ff2feab
(``doc/walk_correction.txt``), is subtracted from the measured delay and is
linear in the width between its points.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Peak (uA)
     - Width (ns)
     - Delay (ns)
     - Correction (ns)
   * - 10.00
     - 4.285
     - 2.542
     - 1.357
   * - 21.32
     - 5.252
     - 1.945
     - 0.760
   * - 45.44
     - 5.958
     - 1.599
     - 0.414
   * - 96.86
     - 6.542
     - 1.358
     - 0.173
   * - 206.48
     - 6.966
     - 1.185
     - 0.000

The residual walk, peak to peak over the range, is given in the following
table from the same run. The first row uses each corner's own set A on its
set B, as the walk_residual row does. The other two apply the tt table, to
set B and to every return of the range, and count the widths that lie
beyond the table's ends.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Residual walk (ns)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Own correction, set B
     - 0.017
     - 0.019
     - 0.025
     - 0.012
     - 0.019
   * - tt table, set B
     - 0.017
     - 0.045
     - 0.004
     - 0.045
     - 0.024
   * - tt table, every return
     - 0.017
     - 0.069
     - 0.020
     - 0.045
     - 0.024
   * - Widths beyond the tt table
     - 0
     - 1
     - 3
     - 1
     - 1

A table made at tt therefore serves every corner within 0.07 ns, about
1 cm of range. Above 206 uA the width no longer tracks the peak, and 0.31 ns
of walk (tt) is left for the amplitude store to correct.

7.5 Drift of a stored code
~~~~~~~~~~~~~~~~~~~~~~~~~~

A stored code is as good as the offset's drift since its search. The drift
of the dark trip code was taken from the offset bench over its 30
mismatch samples at tt, each sample against itself at 27 C and 1.8 V
(``make drift`` on commit 68eab60). The figures are given in the following
table, in codes of 0.5 uA.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 18 18

   * - Condition
     - Mean
     - Sigma
     - Largest
     - Largest (uA)
   * - -40 C
     - +0.24
     - 0.57
     - +1.39
     - +0.69
   * - 85 C
     - -0.33
     - 0.39
     - -1.02
     - -0.51
   * - 1.62 V
     - +0.55
     - 0.18
     - +0.96
     - +0.48
   * - 1.98 V
     - -0.49
     - 0.11
     - -0.76
     - -0.38

The worst sample moves by 0.0104 uA per kelvin from 27 C to -40 C and by
2.7 uA per volt from 1.8 V to 1.62 V, and the drift is smaller towards
85 C and 1.98 V. Added to the worst calibrated error of 0.47 uA (section
5), a stored code stays within 1 uA of its threshold over the whole
temperature range only in the mean, not for every channel. The system must
therefore wake with REUSE low, and search again, once the temperature has
moved by more than 20 K or the supply by more than 0.1 V since the last
search, which together give at most 0.48 uA of drift at the worst
sample's rate.

8 Calibration statistics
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
   * - Dark trip code at tt, offset runs of ``make mismatch``, commit 68eab60
     - 200
     - 28.19
     - 4.36
     - 15.41 to 39.35, no CAL_FAIL
   * - Dark trip code at ff_hot, same runs
     - 200
     - 26.40
     - 4.07
     - 14.23 to 37.49, no CAL_FAIL
   * - Threshold error at ss_cold, threshold runs of ``make mismatch``, commit f851283 (uA)
     - 30
     - 0.181
     - 0.117
     - at most 0.460 uA
   * - CODE of the model at ss_hot with noise, ``make calibration``, commit 971c947
     - 200
     - 37.995
     - 0.07
     - 38 in 199 wakes, 37 in one

The valid trip codes 1 to 53 lie 5.9 sigma from the mean at tt. The model's calibrations ran at its own
offset, whose dark trip point lay at code 28.39, with the
noise of the block runs' ``.noise`` at ss_hot (11.9 pA per root hertz at the
detector and 20.7 nV per root hertz at the comparator input). The one low
code needed noise of 0.39 LSB at the decision of code 28. The histogram in
section 12 shows the mismatch runs.

9 Channel model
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

The fitted parameters at tt in run 9 include C_IN of 0.53 pF, GM_M1 of
2.1 mS with a booster gain of 59 and a time constant of 1.25 ns, R_LOAD of
1676 ohm, A_POST of 3.97 behind 6.9 kohm and 25 fF, a comparator input of
11 fF behind 2.1 kohm, an LSB of 0.5045 uA, a half-unit cell of 0.197 uA
and bank lines of 1.4995 uA and 2.9990 uA. The model's bandwidth agrees
with the transistors' within 1.8 % at tt and 5.3 % at ss_cold (README,
section 2.6).

10 Calibration logic
--------------------

cal_ctrl (``rtl/cal_ctrl.sv``) is synthesisable SystemVerilog. It is
checked by three benches: the logic bench around the model (102 cases, the
stored-code wakes among them, no failed check in run 9), a reset test in
Icarus (RST_N low with every flop unknown, and no output bit unknown after
it) and the stock OpenROAD flow on sky130_fd_sc_hd. The flow's results in
run 9 are listed in the following table. Each corner is timed alone with
5 % early and late derates.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow (ss_100C_1v60)
     - Fast (ff_n40C_1v95)
     - Reported
   * - Setup slack (ns)
     - 12.37
     - 13.92
     - 12.37
   * - Hold slack (ns)
     - 0.220
     - 0.100
     - 0.100
   * - Recovery checks from RST_N
     - 9
     - 9
     -
   * - Detailed-route and antenna violations
     -
     -
     - 0
   * - Standard cells
     -
     -
     - 323

The setup figure is set by the 25 ns bound on EN and RST_N to ARMED, and
register paths have more slack.

11 Faults caught by sign-off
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
   * - stored_code_cleared_on_sleep
     - the stored trip code cleared when EN falls, so every REUSE wake
       searches
     - logic_sequence row (logic bench)
   * - replica_well_on_vss
     - the replica M1's p-well tied to VSS in the layout
     - LVS of the drawn core

12 Plots
--------

The plots below are drawn by ``gratia/plots.py`` from the runs that each
caption names.

.. figure:: transimpedance.png

   Transimpedance from the detector current to VP - VN at the five corners
   (run 9, CI sign-off of commit f851283).

.. figure:: channel_transient.png

   Channel transient at tt from EN rising through wake, search and arming
   to STOP for a 10 uA return (``make channel`` on commit fe6a764).

.. figure:: walk.png

   STOP's delay and width against the return's peak at the five corners,
   with the range of the walk correction (``make walk-table`` on commit
   ff2feab).

.. figure:: trip_code_histogram.png

   Dark trip code over 200 mismatch samples at tt and at ff_hot (the
   offset runs of ``make mismatch`` on commit 68eab60).

.. figure:: afe_core.png

   Layout of the drawn core (``make picture`` on commit 355762d).
