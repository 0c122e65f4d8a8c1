Slice sizing study
==================

The amplifier slice is sized by an Optuna study that drives batch ngspice over the 13 locked
corners. Each trial writes the slice netlist from a ``Slice`` parameter object, simulates it at
every corner and is scored by its worst-corner supply current. A trial counts as feasible only when
it meets every target below at every corner. The best feasible trial is the default ``Slice``.

Of the 200 trials of the committed run, the cheapest feasible one is the device sizing s4 of the
architecture's probe with the Miller capacitance split into Cc2 = 2.4 pF and dCc = 1.6 pF, at
20.93 uA worst-corner current. The split alone mends the two misses of s4 on a single 3.2 pF:
the slew rate rises from 1.945 V/us to 2.445 V/us and the p2 crossover from 1.49 MHz to 1.92 MHz,
while the p1 loop keeps its 4.0 pF and its 59.6 deg. No trial with less current met the GBW, p2
crossover, slew, p1 margin and offset targets together, so the plain topology has no sizing that
is cheaper than s4 in this search space. The study's trials and fronts are at the end of this page.

The chosen sizing then ran through ``signoff run signoff/slice.toml`` on the schematic
(``SIGNOFF OPEN``, every row met, the layout rows open).

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - limit
     - margin
   * - ``gain_db``
     - 77.33 dB at ff_1v62_125c
     - at least 70 dB
     - 7.33 dB
   * - ``idd_ua``
     - 20.93 uA at ff_1v98_125c
     - at most 25 uA
     - 4.07 uA
   * - ``offset_3sigma_mv``, 40 samples
     - 8.17 mV at tt_1v80_27c
     - at most 10 mV
     - 1.83 mV
   * - ``tail_op_ua``
     - 8.74 uA to 9.04 uA
     - 7.14 uA to 10.70 uA
     - 1.60 uA
   * - ``tail_sat_mv``
     - 78.4 mV at ff_1v98_125c
     - at least 0 mV
     - 78.4 mV
   * - ``rc_switch_kohm``
     - 2.46 kohm at ss_1v62_m40c
     - at most 4.7 kohm
     - 2.24 kohm
   * - ``stage1_gds_sign``, 80 samples
     - 6.81 uS at ff_1v98_125c
     - above 0
     - 6.81 uS
   * - ``overload_recovery_ns``, 80 samples
     - 3411 ns at ss_1v62_m40c
     - at most 4900 ns
     - 1489 ns
   * - ``p1_pm_deg``
     - 59.6 deg at ss_1v98_m40c
     - at least 55 deg
     - 4.6 deg
   * - ``swing_gain_db``
     - 62.14 dB at ss_1v62_125c
     - at least 60 dB
     - 2.14 dB
   * - ``slew_v_per_us``
     - 2.445 V/us at ss_1v98_m40c
     - at least 2 V/us
     - 0.445 V/us

The overload bench is unity feedback, which is the autozero loop of p1, so it runs with
Cc2 + dCc. Run with Cc2 alone, sample 25 at ss_1v62_m40c stays at +1.63 V differential after the
first overdrive and never returns (``tests/test_sizing.py`` keeps this as a listed case). The
trial runs no transient of the overload, so the study could not see this. The equalize and tie
switches of the C2V stage are what must break such a state there.

Two limits of this run are open in ``signoff/pending``. Thirteen of its 24 pruned trials stopped on
an overflow of the resistor model's power law in the swing sweep of ``benches/size_open.sp``, and
a probe showed that one continuous sweep from -1.01 V to +1.01 V avoids it, so those points are
unscored. The other eleven stopped on a slew or loop measurement that found no crossing.

Running the study
-----------------

You run the study with ``make size``, which takes about 90 minutes on 8 cores for the default 200
trials. ``TRIALS`` sets the trial count and ``JOBS`` the number of ngspice runs at a time. The
study uses the TPE sampler with a fixed seed, so the same tree and trial count give the same
trials. It keeps its trials in ``build/size/journal``, and a second ``make size`` resumes from
there and only runs the trials that the count still asks for. The first two trials are always the
probe's sizing s4, once with its fixed Miller capacitance (Cc2 = 3.2 pF, dCc = 0.8 pF) and once
with the split of the C2V probe (Cc2 = 2.4 pF, dCc = 1.6 pF).

``make size`` writes ``build/size/report.json``, ``build/size/trials.csv`` and the plot
``build/size/pareto.png``, which is not committed. It then runs the confirmation of the chosen
trial and writes ``doc/sizing_results.rst``, which is included at the end of this page. CI runs
``make size-smoke``, two trials of the same code on tt_1v80_27c and ss_1v62_m40c, and fails when
a trial does not complete.

A trial
-------

A trial runs four decks at each corner, each in a folder of its own with one ngspice thread. One
slice instance stands for four in every deck, with a quarter of each capacitor outside it, because
four equal slices on shared nets carry equal currents and ngspice takes about 9 s only to read a
netlist of four slices, against about 1.5 s for one.

.. list-table::
   :header-rows: 1

   * - deck
     - what it gives
   * - ``benches/size_open.sp``
     - supply current, DC gain, GBW at Cc2, Rc with its switch, input capacitance, stage-1
       conductance, C1, the gain at 1 V differential output and the operating point of one
       finger of every signal-path group
   * - ``benches/size_off.sp``
     - input capacitance of a disabled slice
   * - ``benches/size_loops.sp``
     - the p1 margin of four slices and of one slice with Cc2 + dCc, and the p2 crossover of four
       slices with Cc2 and the mid feedback network (Ci = 0.8 pF, Cs0 + Cp = 1.85 pF,
       Ccmfb = 0.6 pF, 1.5 pF of load a side)
   * - ``benches/slice_slew.sp``
     - the four-slice slew rate with Cc2, as in the sign-off

The one-slice p1 case counts the three disabled slices of the coarse setting as their measured
input capacitance on each summing node and leaves out their output capacitance. The four-slice
figures equal those of four instances: at tt_1v80_27c the p1 margin reads 66.69 deg against
66.72 deg from ``benches/slice_p1loop.sp`` (``tests/test_sizing.py``).

A trial whose parameters the ``Slice`` object refuses, or whose simulation fails or prints a figure
that cannot be read, is pruned and counted in the report. It is never scored.

Targets
-------

The targets are the locked and own rows of the slice with a margin, and the budgets of the
architecture that a trial can afford. The offset and the stage-1 conductance are estimated from
the kit's threshold matching constants, because a trial runs no Monte Carlo.

.. list-table::
   :header-rows: 1

   * - target
     - value
     - where it comes from
   * - worst-corner current
     - at most 24 uA, and the objective
     - ``idd_ua`` (25 uA)
   * - DC gain
     - at least 72 dB
     - ``gain_db`` (70 dB)
   * - 3-sigma offset estimate at tt_1v80_27c
     - at most 7.5 mV
     - ``offset_3sigma_mv`` (10 mV). The row read 8.17 mV on s4 where the estimate gives
       6.51 mV.
   * - stage-1 conductance less four sigma
     - at least 0
     - ``stage1_gds_sign``
   * - p1 margin, one and four slices
     - at least 57 deg
     - ``p1_pm_deg`` (55 deg)
   * - gain at 1 V differential output
     - at least 61 dB
     - ``swing_gain_db`` (60 dB)
   * - four-slice slew rate with Cc2
     - at least 2.1 V/us
     - ``slew_v_per_us`` (2 V/us)
   * - Rc gm8 at ss_1v62_125c and ss_1v98_125c
     - at least 2
     - design review R19
   * - four-slice GBW at Cc2
     - at least 1 / (2 pi 80 ns beta)
     - the mid settling budget, with beta from the trial's own input capacitance
   * - p2 crossover of four slices
     - at least 1.8 MHz
     - design review R27
   * - least vds - vdsat of the signal path
     - at least 20 mV
     - ``tail_sat_mv`` (0 mV)
   * - tail current at ss_1v62_m40c and ff_1v98_125c
     - within 20 % of its tt_1v80_27c value
     - ``tail_op_ua``

The offset estimate adds in quadrature the pair, M3, M6 and M7 referred to the input through their
gm, and M8 and M9 referred through the stage-1 gain. The conductance estimate moves the fold
current between M6 and M7 of a side by their threshold mismatch and takes gm in proportion to the
current. Both are checked once against 40 mismatch samples at one corner.

.. list-table::
   :header-rows: 1

   * - figure
     - estimate
     - 40 samples
     - run
   * - 3-sigma offset of s4 at tt_1v80_27c
     - 6.51 mV
     - 7.60 mV (ratio 1.17)
     - ``tests/test_sizing.py``
   * - sigma of the stage-1 conductance of s4 at ss_1v62_m40c
     - 1.70 uS
     - 1.43 uS (ratio 0.84)
     - ``tests/test_sizing.py``

The Rc switch stays as drawn, so its row (at most 10 % of Rc) is held by the least Rc of the
search space, 1.2 um segments, which give about 30 kohm against 2.46 kohm of switch.

Confirmation
------------

The chosen trial is confirmed by runs that a trial cannot afford:

- the mid step of four slices (``benches/size_settle.sp``, ideal switches and a behavioural
  ICMFB) at every corner, which must settle within 800 ns,
- the p1 margin of sixteen slices, printed with no constraint,
- the same sizes with the stage-2 cascode flipped, which shows what the cascode buys,
- a full ``signoff run signoff/slice.toml`` on the new default, with the 40-sample offset,
  conductance and overload rows, and
- ``make mc N=300``, whose spread is in ``doc/slice_mc.md``. Over 300 samples at tt_1v80_27c the
  offset has a sigma of 2.31 mV (3 sigma about the mean from -6.63 mV to 7.21 mV), and the gain at a
  balanced output spans 75.65 dB to 83.09 dB with no regenerative sample. The current spread comes
  from the op bench, which runs open loop, so it holds each sample's output off balance as well.

.. include:: sizing_results.rst
