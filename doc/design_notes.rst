.. ===========================================================================
..  design_notes.rst    design failures met and their fixes
.. ===========================================================================

Design notes
============

1 Analog front end
------------------

Each note gives a failure seen in simulation while the first cut was drawn,
its cause and its fix.

1.1 MOS load out of triode
   The first VLOAD copy was one load finger at 10 uA. Its overdrive came out
   near 0.5 V, so the load sat close to saturation with 0.7 V across it, and
   the TIA gain read 80 dBohm where 66 were planned. The copy is now two load
   fingers in series, which sets an overdrive of about 0.8 V, and the load
   has 21 fingers. VSD is about 0.4 of the overdrive at every corner.

1.2 Booster PMOS starved at ss_cold
   With M1's body on VSS, IN + VGS(M1) put the M1 gate at 1.54 V at ss_cold,
   which left the booster PMOS 0.07 V and 60 uA of its 200 uA. M1 was moved
   into an isolated p-well with its body on IN, the booster NMOS was widened
   to 40 um so that IN sits lower, and the PMOS got L = 0.7 um to cut its
   DIBL. The PMOS now keeps 0.25 V and 160 uA at ss_cold.

1.3 No model for 0.42 um load fingers
   A pfet_01v8_lvt of 21 fingers with W = 8.82 um gave ngspice's "could not
   find a valid modelname", because the finger width rounds just under the
   bin's lower edge. Fingers of 0.5 um are used in the load and its copy.

1.4 Clamp leakage at ff_hot
   With 0.35 V of lift and a replica at the clamp's own current density the
   clamp leaked 11 uA at ff_hot, which moved the dark offset by 15 mV at the
   comparator. The lift is now 0.45 V, the replica runs at a 35th of the
   clamp's width, and both use L = 0.5 um. The leakage is 0.36 uA at ff_hot
   and 20 nA at tt (scratch operating point of afe_core with the bias
   block).

1.5 Slow booster bias at wake-up
   The startup bench showed PINV settling in 345 ns at ss_hot against the
   300 ns row. The two 0.5 pF coupling capacitors must be recharged as IN
   rises, and 10 uA slews them for about 150 ns. The PINV diode now carries
   40 uA (four unit fingers against twenty in the booster), the bias
   resistor is 20 kohm, and PINV has no decoupling capacitor. Settling is
   75 ns to 121 ns over the five corners (``signoff sim`` of the startup
   bench with a draft comparator and DAC).

1.6 Inaccurate DAC reference copy
   The IDAC line was a copy of one 1 um by 1 um unit of the IBIAS diode. At
   the DAC's own pin voltage (0.41 V at ss_cold to 1.02 V at ff_hot) it gave
   9.44 uA to 10.13 uA, and its sigma over 16 fixed-seed tt_mm samples was
   6.3 %, or 0.31 uA on the 5 uA threshold step (scratch decks of the DAC
   with the bias block). The IBIAS diode and its IDAC and PREF copies are now
   4 um by 4 um at 0.27 V of overdrive, and the small sink mirrors hang from
   a second NMOS reference, NREF, so that the large gates on IBIAS stay few.

2 Threshold DAC
---------------

2.1 Power-down leakage
   The complement inverters' PMOS at L = 0.15 um leaked about 37 nA each at
   ff_hot, 0.45 uA in all. At L = 0.35 um the DAC leaks 9 nA.

2.2 Slow wake of the pedestal
   A pedestal mirror of L = 4 um put 0.7 pF on its gate line, which could
   only start once the PMOS gate line had slewed, and the DAC took 460 ns to
   wake. Fingers of L = 2 um and unit sources of 3.5 um2 cut it to 220 ns to
   290 ns (to within 0.05 uA, with an ideal 10 uA reference).

2.3 Gain error from the reference's drain
   The reference diode had a larger VSD than a steered unit, which gave a
   gain error of -0.8 % at ss_hot. A replica of 20 on-switches in series with
   the reference's drain removed it.

2.4 Model bin of the switch replica
   A replica of w = 8.4 um with nf = 20 gave "could not find a valid
   modelname", because w/nf falls just under the 0.42 um bin edge. The
   replica uses m = 20, which is harmless for switches.

2.5 Pedestal spread from shared draws
   Pedestal devices copied with m share one mismatch draw, which gave a
   pedestal sigma of 1.2 uA. Single multi-finger devices give 0.3 uA.

2.6 False operating point with an ideal reference
   With an ideal 10 uA sink on IDAC, the operating point at ss_cold
   converged with IDAC at -241 V. The bias block's NMOS copy bounds that
   node in the channel, and the DAC's own scratch decks set a nodeset.

3 Calibration logic
-------------------

3.1 Power-down at the operating point
   d_cosim holds every output at zero through the operating point, and the
   logic ran its reset only at the first clock edge, so PD was low and the
   analog blocks were on at time zero. PD now comes from a flop that resets
   to zero, the wrapper sends it inverted, and the PD bridge of cal_logic
   swaps its levels.

3.2 Library named ".so"
   ``ngspice vlnggen`` names its library after the first source ending in
   ``.v``, so with SystemVerilog sources only it wrote a file called
   ``.so``. The Makefile links the wrapper into build/ as
   ``cal_ctrl_cosim.v``.

3.3 Comment read as a pragma
   Verilator takes any comment that starts with its own name as a pragma and
   stops with BADVLTPRAGMA. The comment was reworded.

3.4 Yosys and the segment decoder
   ``read_verilog -sv`` rejects size casts and a return of a concatenation.
   The decoder is written as the shift ``~(7'h7f << code[5:3])``.
