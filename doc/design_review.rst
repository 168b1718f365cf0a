.. ===========================================================================
..  design_review.rst    review findings of the channel plan
.. ===========================================================================

Design review
=============

1 Findings
----------

The plan of the channel was reviewed by reading and hand calculation before
any circuit was drawn, and again in a second reading. Each finding below
names the failing case, its severity, the fix built into the design, and the
test or run that covers it. Findings R1 to R10 come from the first reading
and S1 and S2 from the second. The two cases of the second reading were
simulated on the plan's circuit, at one corner each, before the fix was
judged; both held. Findings F1 to F9 come from a review of the first cut by
simulation, and G1 to G5 from a reading of the work plan for the drawn core.
F10 to F13 come from a review of the signed-off channel by simulation, P1 to
P5 from a reading of the plan for the pixel and the modes, and Q1 to Q5 from
a reading of the work plan for them. F14 to F19 come from a review of the
settled circuits by simulation, and F20 from a review of the datasheet. Where the covering run does not exist yet,
the table says so.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 25 35

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With its gate on VSS the MOS load falls to about 0.6 kohm at ff_cold,
       which leaves 65 dBohm with a postamp gain of 3.
     - Blocks the transimpedance row
     - VLOAD comes from a diode-connected copy of two load fingers in
       series fed by 10 uA, so the load follows the square root of the
       mobility. Target 68 dBohm at every corner.
     - ac bench at five corners, printing ``rload_ohm`` beside
       ``zt_dbohm``.
   * - R2
     - A standard-VT triode load cannot carry 0.3 mA at ss_hot, so OUTM
       falls and M1 leaves saturation.
     - Blocks bandwidth and function at ss_hot
     - pfet_01v8_lvt load with VSD near 0.4 of its overdrive.
     - ac and step benches at five corners; tia_op bench prints
       ``load_vsd_over_vov``. ``make crossings`` runs fast at 1.62 V
       and 85 C and slow at 1.98 V and -40 C.
   * - R3
     - A booster inverter whose current is set by its own thresholds carries
       26 uA at ss_cold, so the RGC input turns inductive.
     - Blocks stability and bandwidth at ss_cold
     - The booster PMOS is a current source mirrored from PINV and
       AC-coupled to IN. Low-VT devices, and M1 low-VT in moderate
       inversion. See also S2.
     - tia_op bench prints ``inverter_ua``, ``m1_gate_v`` and the VDS less
       VDSsat of each signal-path device; step bench at five corners.
   * - R4
     - A half-LSB pedestal present during the search and when armed
       cancels, so the quantisation error is one-sided.
     - Erodes margin
     - A half-unit cell at INR turns on with HYST_EN, 0.176 uA at tt
       (run 5).
     - threshold bench at every corner over mismatch. The logic bench
       sweeps the model's dark trip code over one LSB in steps of 0.05 LSB
       (row logic_bench). The half cell is sized to centre the armed error
       with the DAC's gain error and the comparator's trip shift (design
       note 7.1).
   * - R5
     - Adding 10 codes to a binary DAC switches up to 62 units near
       mid-range.
     - Erodes margin
     - Seven thermometer segments of 8 units and a 3-bit binary part,
       decoded in cal_ctrl, so at most 22 units switch.
     - threshold bench prints ``dark_trip_code`` beside each error.
   * - R6
     - Dark trip codes of 54 to 62 overflow a 6-bit sum and arm at a
       threshold below the dark level.
     - Blocks the dark row for that channel
     - 7-bit sum; a trip code of 0 or above 53 raises CAL_FAIL, holds
       ARMED low and saturates CODE at 63.
     - Icarus testbench of cal_ctrl with trip codes 0, 1, 26, 53, 54, 58
       and 63. The logic bench around the model with trip codes 0, 1, 53,
       54, 58 and 63 (row logic_sequence), and the fault
       ``six_bit_sum.patch``. The ``channel_fail`` bench at tt draws 20 uA
       out of INR (see G5).
   * - R7
     - ARMED rising on the edge that loads the final code passes the
       comparator's settling glitch to STOP.
     - Blocks the dark row
     - One shared ending for a search and CAL_SKIP: code load, HYST_EN on
       the next edge, ARMED on the edge after. EN falling clears ARMED
       before PD.
     - channel bench counts STOP edges from EN rising, arming included;
       Icarus testbench checks that ARMED never rises within one cycle of a
       DAC or HYST_EN change, and that ARMED falls before PD. The logic
       bench checks the same around the model, with EN dropped mid-search
       and while armed, and CAL_SKIP (row logic_sequence). The channel
       bench ``channel_skip`` at tt and ss_cold, rows ``skip_dark`` and
       ``skip_function``.
   * - R8
     - Noise of 0.3 to 0.6 LSB rms moves the last search decisions, and no
       transient run shows it.
     - Erodes margin in silicon
     - A switched MOS capacitor band-limits the comparator's first stage to
       about 20 MHz while HYST_EN is low.
     - threshold bench (the rising trip point is taken with the capacitor
       released). ``make calibration`` runs 200 calibrations of the model
       fitted at ss_hot with its noise on (README, section 2.6).
   * - R9
     - IBIAS has no path in power-down, so the bench current either breaks
       the operating point or returns through VDD.
     - Blocks the sleep row
     - PD shunts IBIAS to VSS and clamps every bias line to its off rail.
       The bench feeds IBIAS from its own source.
     - power bench at ff_hot prints ``sleep_vibias_v`` beside
       ``sleep_ua``; startup bench starts from that state.
   * - R10
     - CI time was under-estimated about 2.6 times.
     - Risks the CI time limit
     - 8 mismatch samples, the clock held once ARMED, a slow ramp over
       5 uA plus or minus 2 uA and a fast wide ramp for the nominal code,
       CI printing its wall time.
     - One threshold run timed at ss_hot, in the README; CI wall time in
       the README's results table.
   * - S1
     - In power-down the clamp gate went to its off rail, so a 2 mA return
       on a lit detector drives IN above VDD in about 1 ns. The overload
       bench at ff_hot, with VCLAMP pulled to VDD in power-down as the plan
       had it, took IN to 2.80 V.
     - Overstress and well current in sleep
     - VCLAMP goes to VSS in power-down, which leaves the clamp conducting
       from IN to VSS and opens no path from VDD. IN then peaks at 0.95 V
       at ff_hot.
     - overload bench sends 2 mA during power-down and prints
       ``sleep_in_margin_mv``, held by the project row ``sleep_clamp``.
   * - S2
     - A bias device in series with the booster NMOS leaves two gate-source
       voltages and a drain-source drop in 1.62 V at ss_cold. An operating
       point of the TIA at ss_cold with the plan's standard-VT booster on a
       series NMOS gave 1.9 uA of booster current for any gate voltage of
       the series device from 0.8 V to 1.62 V.
     - Blocks the RGC loop gain at ss_cold
     - Low-VT booster devices with the NMOS source at VSS. The PMOS gate
       is biased from PINV through 20 kohm and coupled to IN by 0.5 pF.
       M1 sits in an isolated p-well with its body on IN, so IN + VGS(M1)
       leaves the PMOS 0.25 V at ss_cold.
     - tia_op bench prints ``inverter_ua``, held at 100 uA or more by the
       project row ``booster_current``.
   * - F1
     - The dark trip code had a sigma of 9 codes over 40 samples at tt, so
       about 0.35 % of channels would raise CAL_FAIL. The pedestal centred
       code 26, not 27.
     - Serious
     - Larger postamp pair (8 um2 a side), degenerated input sinks of 90 um2
       with square 5.73 um poly, TIA load fingers of 1 um by 1 um, postamp
       loads 2.85 um wide against the poly head mismatch, and a pedestal of
       28 units. Design notes 1.8 and 1.9.
     - offset bench, 30 samples at every corner, project rows
       ``offset_sigma`` (at most 6 codes) and ``offset_mean`` (24 to 30);
       ``make mismatch`` runs 200 samples at tt and ff_hot.
   * - F2
     - startup.settle_ns left out IDAC, the pedestal gate and ICMP, and IDAC
       settled 293 ns after PD at ss_hot.
     - Serious
     - Every bias line is in the figure. The DAC unit gates are halved
       (design note 2.7), so IDAC settles in about 120 ns.
     - ``startup`` row over ten lines; channel bench prints the code of a
       cold wake.
   * - F3
     - The threshold bench woke cold, like the channel bench, so a settling
       error would move both alike.
     - Serious
     - The threshold bench stops the clock on the edge that drops PD and
       restarts it 625 ns later. The channel bench keeps the cold wake.
     - Both benches print ``first_sample_ns`` beside ``code``; the codes
       are compared at each corner in the README.
   * - F4
     - Hysteresis of 0.5 to 0.8 uA at the input, 1.6 to 2.4 sigma of the
       noise that the comparator sees.
     - Serious
     - Hysteresis current of about 10 uA through 1.7 kohm of degeneration,
       with an equal fixed current on the other source so that the rising
       trip point carries no offset from it.
     - threshold bench prints ``trip_fall_ua`` beside ``trip_ua``, project
       row ``hysteresis`` (at least 1.6 uA) over 8 samples at every corner.
   * - F5
     - The decision bandwidth (detector to the comparator's first-stage
       loads) was an undesigned 224 MHz at tt and 200 MHz at ss_hot.
     - Serious
     - The comparator's first stage is about 500 MHz or more at every
       corner, and 3 um MIM capacitors on the postamp outputs set the band
       limit.
     - ac bench prints ``decision_bw_mhz`` (project row
       ``decision_bandwidth``, at least 220 MHz); noise bench prints
       ``decision_in_rms_ua`` over 1 MHz to 3 GHz.
   * - F6
     - Noise 0.251 uA at ff_hot against 0.3 uA before any layout.
     - Serious
     - Degenerated input sinks. A replica filter was tried and removed,
       because it undid the cancellation of the bias lines' noise (design
       note 1.7).
     - ``noise`` row on the extracted core; the per-block split is in the
       design notes.
   * - F7
     - A comparator output between the bridge thresholds at a search
       sample would be hidden, because the Verilator model keeps its
       previous bit.
     - Minor
     - None needed once the margin is shown.
     - channel and threshold benches print ``cmp_margin_v``.
   * - F8
     - INR floated to about 1.5 V in power-down while IN sat near 0.15 V.
     - Minor
     - Each TIA pulls its input to VSS in power-down.
     - startup bench prints ``pd_in_v`` and ``pd_inr_v``.
   * - F9
     - The two M1 cannot share a well, because each body is its own input.
     - Serious for the layout
     - Two isolated p-wells side by side in mirror image in one deep n-well
       tied to VDD; the sinks, loads and booster devices are interleaved.
     - LVS of afe_core, with the layout fault ``replica_well_on_vss``;
       ac, noise and step rows on the extracted core.
   * - G1
     - Device probes inside afe_core break on the extraction.
     - Serious
     - The operating-point figures moved to the ``tia_op`` bench on the
       TIA schematic; the other benches read labelled nets only.
     - ``booster_current`` row on ``tia_op``.
   * - G2
     - 150 dark-offset transients would cost about 37 minutes of CI.
     - Serious
     - The offset bench is DC only. A DC sweep needed gmin stepping at every
       point (about 1.2 s each), so it brackets the trip on about 7
       operating points instead, about 9 s a run (design note 6.1).
     - CPU seconds of each bench in the README.
   * - G3
     - A logic bench cannot read the model bench's fit.
     - Serious
     - The logic bench fits its own model at tt.
     - ``logic`` bench, a command bench with no corners that runs the core,
       comparator and DAC block decks at tt before its testbench.
   * - G4
     - Holding the clock from EN keeps PD high and repeats the cold wake.
     - Serious
     - The threshold bench stops the clock only once PD has fallen.
     - ``first_sample_ns`` in both benches.
   * - G5
     - 14 uA at INR sits on the edge of the re-centred range.
     - Moderate
     - 20 uA drawn out of INR.
     - ``channel_fail`` bench at tt, rows ``calibration_fail_flag``,
       ``calibration_fail_code``, ``calibration_fail_armed`` and
       ``calibration_fail_stop``.
   * - F10
     - At ff_hot STOP was 12.5 ns wide after a 1 mA return and 10.7 ns
       after a 2 mA one, so a walk correction read from the width would
       pick the wrong delay for the strongest returns.
     - Serious for the walk correction
     - The clamp-level branches run at 50 uA, so that the clamp's gate no
       longer lifts VCLAMP and turns itself off. The width now rises from
       the least firing return to 206 uA at every corner, dips at 301 uA
       where M1 cuts off, and falls by 0.1 ns to 0.4 ns from 938 uA to
       2 mA (design note 6.4). That range is stated, and not met to 2 mA.
     - Walk bench at five corners, printing ``width_rising`` and
       ``width_rising_to_ua`` and each return's delay and width;
       ``stop_width`` in ``signoff/pending``.
   * - F11
     - A 6 uA return of 3.8 ns fired at no corner although the ramp
       threshold was within 0.41 uA of 5 uA, because the comparator's
       second stage needed about 3 ns to cross its output threshold.
     - Serious
     - The second-stage mirror copies the first-stage loads at 1.5 times
       into a shorter sink (design note 3.9), and the half-unit cell was
       recentred for the smaller lag of the armed trip point (note 7.1).
     - Project row ``pulse_threshold`` (at most 6 uA at every corner) on
       the walk bench.
   * - F12
     - Sample 6 of the threshold bench had a dark trip code 15 codes above
       the mean at every corner, while the 200-sample offset run stayed
       within 3.1 sigma.
     - Moderate
     - None needed. Each block was held at nominal in turn: the postamp
       pair gives 6.95 codes of it, the two TIAs 6.2 and the comparator
       2.9, all in one direction, so the sample is a rare draw (4.6 sigma
       over 84 samples) and not a heavy tail. The offset bench's search,
       run in the threshold bench's netlist, reads the same codes.
     - Design note 6.5; ``offset_sigma`` and ``offset_mean`` rows.
   * - F13
     - The leading edge walked by 2.2 ns to 2.5 ns from 10 uA to 2 mA,
       about 35 cm of range.
     - Moderate
     - The faster second stage cut the raw walk to 1.51 ns to 1.80 ns
       (``make walk-table`` on commit ff2feab). The walk is corrected from
       STOP's width over 10 uA to 206 uA (F14).
     - Project row ``walk_residual`` at five corners; the part above
       206 uA is ``walk_correction`` in ``signoff/pending``.
   * - P1
     - A new meaning for CAL_SKIP would turn the threshold bench's
       uncalibrated figure into a calibrated one, and a search would not
       finish within the overload and power benches' clock bursts.
     - Serious
     - CAL_SKIP keeps the nominal code 36 and takes precedence over REUSE,
       the stored-code wake's own input.
     - ``threshold_error_uncalibrated``, ``overload`` and ``power`` rows,
       unchanged; the ``reuse`` bench and its rows at five corners; the
       logic bench's stored-code cases.
   * - P2
     - A 10,000 um2 pixel cannot be reached by placement, and a redrawn
       core would not be the one signed off.
     - Serious
     - The core is to be drawn once, as the subcell that the pixel places,
       with the pixel's area a project row against 20,000 um2.
     - Not built yet (``pixel`` in ``signoff/pending``).
   * - P3
     - Decoupling the bias lines spends the start-up margin (about 240 ns
       a pF on the slowest lines).
     - Serious
     - No bias line gets new decoupling. The threshold bank's nine gates
       on IDAC and the booster's switched bias resistor were judged on the
       startup row.
     - ``startup`` row at five corners.
   * - P4
     - A threshold under 5 uA would put the falling trip point at the dark
       level, because the hysteresis is fixed.
     - Serious
     - The settings are 5, 6.5, 8 and 9.5 uA. The hysteresis row stays at
       5 uA, where it binds.
     - ``hysteresis`` row at five corners.
   * - P5
     - Thresholds made of more DAC codes eat the calibration range and
       move the half cell's centring.
     - Serious
     - Nine bank units on two lines, switched with HYST_EN like the half
       cell, so the search, the CAL_FAIL rule and the 5 uA setting are
       unchanged (design note 2.8).
     - Logic bench sweep at every setting; ``threshold_error_high`` row
       with the dark trip code printed beside each sample.
   * - Q1
     - The offset bench read the D6 unit sources by the kit's device name,
       which extraction renumbers.
     - Serious
     - The segment current is the difference of the two trips, each point
       is judged by V(CMP) alone, and no bench reads a device by name.
     - ``offset`` rows at five corners; unit test ``test_benches`` fails
       on any device read in a channel bench.
   * - Q2
     - Drawing the channel voids the planted faults that patch its wire
       loads and the comparator's schematic alone.
     - Serious
     - Each circuit fault is to become the same slip in a block's schematic
       and its layout script, and the model fault a slip in the pixel's
       wiring.
     - Not built yet, with the pixel (``pixel`` in ``signoff/pending``).
   * - Q3
     - Mode changes after the blocks are drawn would draw them twice.
     - Moderate
     - The overload, width, pulse-threshold and threshold-bank changes were
       made and judged on the schematic blocks and the present core
       drawing first.
     - Design notes 2.8, 6.3 and 6.4.
   * - Q4
     - Plain bank units carry +0.0045 uA each, which would move the armed
       error past 0.25 uA at the higher settings.
     - Serious
     - The bank units' sources are 4.235 um long, trimmed at tt in the
       DAC's block run.
     - ``threshold_bank`` row (at most 0.005 uA at tt) and the logic
       bench's sweep at every setting.
   * - Q5
     - Three more thresholds in the locked threshold bench and the new
       benches would push CI past 30 minutes.
     - Serious
     - The highest setting has its own bench at tt and ss_cold with 8
       samples, walk and double pulse share one deck with the clock stopped
       once ARMED is high, and each new bench was timed before its rows
       entered CI.
     - Bench times and CI wall time in the README.
   * - F14
     - STOP's width rises with the peak only to about 206 uA, because a
       3.8 ns return lies above the threshold for at most about 5 ns once
       the TIA recovers fast. The 0.31 ns of walk from 206 uA to 2 mA
       cannot be corrected from the width.
     - Serious for the walk correction
     - The walk is corrected from STOP's width over 10 uA to 206.48 uA,
       with a correction made from one set of walk returns and applied to
       the interleaved set in the same run. The residual is 12 ps to 26 ps
       at the five corners (``make walk-table`` on commit ff2feab). Above
       206 uA the amplitude store is to carry the correction.
     - Project row ``walk_residual`` (at most 0.2 ns at every corner);
       ``walk_correction`` and ``stop_width`` in ``signoff/pending``.
   * - F15
     - The pulse threshold met its 6 uA row at ss_hot with no margin at
       the bench's 0.5 uA step.
     - Moderate
     - The walk bench finds the least firing return in 0.25 uA steps from
       5 uA to 7 uA. It reads 5.75 uA at ss_hot and 5.5 uA at the other
       corners (``make walk-table`` on commit ff2feab). The drawn pixel's
       wiring on the comparator's nodes is still to be budgeted.
     - Project row ``pulse_threshold`` at five corners; on the drawn
       channel with the pixel (``pixel`` in ``signoff/pending``).
   * - F16
     - The mean dark trip code at ss_cold sat 0.25 codes under the top of
       its row.
     - Moderate
     - None yet, because no circuit change of this work moves the offset.
       A pedestal of 27 units is allowed where the drawing of the pixel
       moves the mean.
     - ``offset_mean`` row at five corners; on the drawn channel with the
       pixel (``pixel`` in ``signoff/pending``).
   * - F17
     - THR settings 01 and 10 had never run on transistors, so a swapped
       bank line in the channel would pass every row.
     - Serious
     - The threshold_select bench wakes the whole channel four times in one
       run at tt, once at each setting, each from settled bias, and fails
       when a bank line does not follow its THR bit. Every setting read
       0.164 uA above its target (commit 59a1fe4).
     - Project rows ``threshold_select_00`` to ``threshold_select_11`` (each
       within 1 uA of its target at tt).
   * - F18
     - The pictures were older than the circuits and the drawing.
     - Minor
     - Every picture was drawn again from the present drawing and runs,
       and each names its run in its caption.
     - ``make picture``, ``make channel`` and ``make walk-table``, and
       ``gratia/plots.py`` on the folders of run 9 and of the offset runs
       of ``make mismatch``, on the commits that the captions name.
   * - F19
     - The walk bench's 1 ns maximum step moved the delays of the strongest
       returns by up to 60 ps, against a residual row of 0.2 ns.
     - Serious for the walk correction
     - A breakpoint every 100 ps over each walk return's window, with a
       1 ns step elsewhere. Halving the step moves no delay or width by
       more than 7 ps, and none within 10 uA to 206 uA by more than 2 ps
       (design note 6.6).
     - ``make walk-step`` at tt and ss_hot, recorded in design note 6.6.
   * - F20
     - The datasheet hid the STOP load and IBIAS source behind its latency
       and start-up figures.
     - Minor
     - Its section 4 names 5 fF on STOP and an ideal IBIAS source; the
       dependent rows say so.
     - Every bench's STOP load and IBIAS source.
