Design review
=============

The C2V stage is a switched-capacitor front end whose two-stage amplifier is made of identical
slices. Its plan went through three rounds of review. Today the six primitives are signed off by
``signoff run signoff/primitives.toml``, with the project's own ``rings`` and ``centroid`` layout
checks, and the amplifier slice is a layout assembled from its cells, whose extracted netlist
``signoff run signoff/slice.toml`` holds to its locked rows. Each finding below names the test or run that covers it, or is marked "not
built yet" with the test that is planned for it. The open items stand in ``signoff/pending``
until their tests pass.

First review
------------

The first review worked concrete cases with the PDK models in ngspice, and the plan now carries
every fix below. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix in the plan
     - test or run
   * - R1
     - A plain ``pfet_01v8`` input pair needs 1.09 V to 1.24 V of Vsg at ss, 1.62 V and -40 C,
       so at an input common mode of 0.55 V to 0.75 V its tail current collapses from 6 uA to
       about 0.04 uA. A small lvt pair (6 um2) gives a 3-sigma offset of 16 mV for the pair
       alone.
     - high
     - The pair is ``pfet_01v8_lvt`` with at least 30 um2 of gate per side, ``vcmi`` is 0.55 V
       to 0.70 V, the input capacitance is 75 fF per slice and side, and the offset budget is
       split between the pair and the loads. The slice parameter object refuses a plain pfet for
       the pair.
     - The ``Slice`` object refuses a pair other than ``pfet_01v8_lvt`` and under 30 um2 a side
       (``tests/test_slice.py``). The rows ``tail_op_ua`` and ``tail_sat_mv`` of
       ``signoff/slice.toml`` hold the tail current within 20 % of its tt value and every
       signal-path device in saturation at ss_1v62_m40c and ff_1v98_125c, with the inputs at
       ``vcm``, which replaced ``vcmi`` in the second round. ``offset_3sigma_mv`` runs 40
       samples, and ``tests/test_slice_benches.py`` compares their sigma with the kit's matching
       constants. ``make mc N=300`` is not built yet. The ``diffpair`` primitive accepts a plain
       pfet, because the refusal belongs to the slice.
   * - R2
     - Without autozero the amplifier has no working state in p1. A reset of the summing nodes
       to ``vcmi`` rails the open-loop output in every cycle, and in fine 16 integrations of a
       10 mV offset, an 8 fF sensor offset and full scale reach 1.13 V differential, beyond the
       1 V swing.
     - high
     - The autozero of the reference thesis is adopted. In p1 the amplifier is in unity
       feedback and Ci is held by its own switches, and every switch group is listed with its
       phase.
     - Not built yet. Planned: a ``c2v`` transient over 8 integrations at tt_1v80_27c and
       ss_1v62_m40c with the sensor at +2 g and +8 fF and a 10 mV source in one summing node. It
       checks ``ao`` within 0.5 V per side, the ICMFB output off the rails and stage 2
       unclipped. Cases S2 and S4 below change the switch table that this bench drives.
   * - R3
     - The scaling row fails once the fixed current F of ``amp`` exceeds about 1.3 uA, because
       the error is -3F / (4 (Is + F)). A 2 uA reference gives -7.5 %, and a reference diode per
       slice on one shared ``ibias`` pin gives about -75 %.
     - medium
     - ``ibias`` is at most 1 uA. Each slice has its own bias branch and CMFB bias replica, the
       devices in a disabled slice's supply path are regular-Vt, and the scale figure counts
       ``vdda`` plus ``ibias``. The ``ibias`` sink of a disabled slice is switched off with it,
       because a sink left on draws its 1 uA from ``vdda`` through the slice's tie.
     - Not built yet. Planned: an ``amp`` bench with every slice off at tt_1v80_27c and
       ff_1v98_125c that prints the fixed current (under 1 uA), the ``c2v:spec:mid_scale_pct``
       row, and one comparison of that row with the formula.
   * - R4
     - The datasheet sensor moves the output by at most 58 mV per settle phase, so the 1 V
       settling step had no stimulus, and the stimulus that makes it kicks the summing nodes by
       0.23 V differential. A slewing allowance of 0.15 us is too short for 4.2 pF at 2.2 V/us.
     - medium
     - The settling bench uses a test pair Cs0 plus and minus 0.4 pF V / (vexh - vexl) and
       prints the step, the kick, the slewing time and the settling time. Slewing gets 0.25 us,
       and the sizing study holds N I2 / (CL + Cc) at 2 V/us or more.
     - Not built yet. Planned: the ``c2v:spec:mid_settle_ns`` row at 13 corners and one
       comparison of the kick with a hand calculation.
   * - R5
     - A transmission gate of standard devices in series with a slice output, a stage-1 output
       or Rc has 446 kohm to 483 kohm at 0.9 V at ss, 1.62 V and -40 C, and the mid phase margin
       falls to about 10 deg.
     - high
     - No enable switch stands in series with a signal node. A disabled slice is cut by
       regular-Vt footers and headers and by pulling its bias gates. The one series switch (Rc
       to the shared Cc node) is lvt, and its worst-corner resistance is counted in Rc.
     - The row ``rc_switch_kohm`` holds the switch under 10 % of Rc from 0.3 V to 1.5 V at 13
       corners, and ``tests/test_slice_rows.py`` compares it with the on-conductance of the
       switch's fingers. The loop bench on the extracted ``c2v`` is not built yet.
   * - R6
     - A 1 Tohm anchor equals the default gmin of ngspice. A node anchored to 0.6 V through it
       beside one off transmission gate settles at 0.800 V, so the phase-margin bench would run
       at the wrong operating point.
     - high
     - Floating nodes are anchored through 1 GH inductors to the values that a preceding
       transient settled to. The bench prints the operating-point output common mode and
       ``vcmc``, and it fails when either is more than 10 mV off.
     - Not built yet. Planned: the loop bench at tt_1v80_27c and ff_1v98_125c with that check,
       and one comparison of its phase margin with an estimate from the step response.
   * - R7
     - With M7 equal to M6, sigma(delta gm / gm) is 1.74 %, so gm7 exceeds gm6 in 47 % of
       samples. Stage 1 then has a right-half-plane pole and can latch at power-up or overload,
       and no row would see it.
     - high
     - M7 is drawn smaller than M6 by finger count, so gm6 - gm7 stays positive at four sigma.
       If 70 dB proves out of reach it is recorded as unmet, and exact cancellation is not
       restored.
     - The rows ``stage1_gds_sign`` and ``overload_recovery_ns`` run 40 samples at
       ss_1v62_m40c and ff_1v98_125c. ``tests/test_slice_latch.py`` compares the conductance
       with gm6 - gm7 and the gds terms at tt, and shows that the planted fault with M7 widened
       reads a negative conductance and never recovers.
   * - R8
     - With Rc shorted the mid phase margin stays at 60 deg to 64 deg, above the 55 deg limit,
       so a fault entry on ``mid_pm_deg`` cannot catch the short.
     - medium
     - The planted fault is caught by ``c2v`` LVS. A phase-margin entry stays a listed miss with
       this calculation, and Rc and Cc are not changed to catch it.
     - Not built yet. Planned: the ``[[fault]]`` entry with ``fails = "lvs"``, and one
       ``signoff sim`` of the loop bench with the patch applied, its figure recorded as the
       miss. By the hand estimate of S3 the p1 phase-margin row would see the same short at
       about -29 deg.
   * - R9
     - The CI budget did not close. At 5 min per extracted ``c2v`` transient the binding rows,
       the stretch rows at 13 corners and the planted faults add up to about 1,250 CPU-minutes.
     - high
     - CI is held to 100 CPU-minutes with a budget per bench. ``c2v`` parasitics are
       capacitive, a short-form ``c2v`` bench runs one autozero and one settle phase from the
       saved state of the common-mode loops (under 30 s), stretch rows run at three corners,
       and ``.ci/run`` prints the time of every stage.
     - Partly run. ``.ci/run`` prints the wall and CPU time of every stage and the total against
       the budget. With the six primitives, the slice schematic and its rows, the layout checks
       and the views, a clean clone of commit 54b2684 took 555 s wall and 38.7 CPU-minutes on 8
       cores, and 1113 s wall and 33.0 CPU-minutes pinned to 2 cores with ``taskset -c 0,1``.
       Of that, ``signoff run signoff/slice.toml`` took 22 CPU-minutes on 8 cores against the
       19 of its budget line, and 19 on 2 cores. On the extracted slice layout the same run took
       39.3 CPU-minutes on 8 cores (315 s wall) in a clean clone of commit 65aa294, against the 20
       of the slice's two budget lines, and the whole CI run took 1045 s wall and 67.9
       CPU-minutes. The ``c2v`` rows are not built, so their part of the budget is still open
       (``study:ci_two_cores``).

Second review
-------------

The second review was filed by reading the plan. Nothing was simulated, and its author notes that
a case may be wrong. Each case was checked here with a short hand calculation from the
architecture and from *Design of a Power Scalable Capacitive MEMS Accelerometer Front End* (Tse,
University of Toronto, 2013), called the reference thesis. No case has been simulated, because
none of the blocks exists. The rule that each block must carry is in the block rules document
(``doc/block_rules.rst``), and each case has rows under ``c2v:spec`` in ``signoff/pending``.

The hand figures use the architecture's first-cut budget: gm1 = 70 uS and gm2 = 50 uS per
slice, Cc = 3.2 pF, a 1.1 pF load, beta = 0.235 in mid, and 3.40 pF on each summing node.

.. list-table::
   :header-rows: 1
   :widths: 5 30 47 18

   * - case
     - failing case
     - hand check
     - status
   * - S1
     - At power-up with ``vcmc`` at 0 V the stage-2 PMOS loads pull the outputs to ``vdda``, and
       the autozero switches copy that to the amplifier inputs. The pair is then off, the
       stage-2 NMOS devices are off, the output CMFB can only turn the loads off, and the ICMFB
       is too weak to pull the inputs back. Every bench starts from a settled state and misses
       it.
     - Holds. The ICMFB moves a summing node by at most 0.4/3.40 of its output range, which is
       0.19 V to 0.23 V at 1.62 V to 1.98 V even with a rail-to-rail output. The amplifier inputs
       would have to fall from ``vdda`` to ``vcmi``, which is 0.92 V to 1.43 V. The only pull-down
       of an output is a stage-2 NMOS device, whose gate is a stage-1 output, and that node falls
       when the pair is off. The state with inputs and outputs at ``vdda`` is therefore
       self-holding in p1, and in p2 nothing restores it. Whether a given supply ramp enters the
       state is for the power-up bench to show.
     - Not built yet. Rule "Start-up from zero", row ``c2v:spec:powerup_from_zero``.
   * - S2
     - Unity-feedback autozero sets the amplifier inputs to the output common mode (0.9 V), not
       to ``vcmi``. If the summing nodes are the amplifier inputs they move every cycle, and Cp
       mismatch turns the move into charge. If series CDS capacitors separate them, the gates
       sit at 0.9 V in p2 as well, and no listed switch holds the summing nodes in p1.
     - Holds. Direct reading: the move is 0.90 - 0.70 = 0.20 V to 0.90 - 0.55 = 0.35 V. At 1 %
       mismatch of Cp (15 fF, the case's assumption, since the sensor table gives no mismatch)
       it injects 3.0 fC to 5.3 fC against 2 x 5 fF x 1.8 V = 18 fC at mid full scale, which is
       17 % to 29 % of full scale. Series reading
       (the reference thesis lists a 400 fF CDS capacitor, section 3.2.6, Table 3.2): at 1.62 V
       the pair and tail have 1.62 - 0.90 = 0.72 V instead of 0.92 V or more at ``vcmi``. In
       that reading the summing nodes also float in p1 (Ci is open). They then have no DC path in
       any phase, so by charge conservation no net sensor charge reaches Ci over a cycle. Note
       also that a series CDS capacitor divides the loop gain by Ccds / (Ccds + Cin), which is
       0.57 in mid and 0.25 in fine for 400 fF.
     - Not built yet. Rule "Common mode at the amplifier inputs", rows ``c2v:spec:gate_cm_v``
       and ``c2v:spec:sum_cm_move_mv``.
   * - S3
     - No row checks the autozero loop, which runs at beta near 1 in p1. The sizing study
       minimises current against the p2 rows only, so it can pick an Rc or gm2 that passes
       ``mid_pm_deg`` and rings in p1.
     - Holds. GBW = 280 uS / (2 pi x 3.2 pF) = 13.9 MHz, so the p2 crossover is 3.3 MHz. With Rc
       shorted the right-half-plane zero is at 200 uS / (2 pi x 3.2 pF) = 9.9 MHz and the second
       pole at 200 uS / (2 pi x 1.1 pF) = 28.9 MHz. A two-pole model with that zero gives a p1
       crossover of 31 MHz and -29 deg of margin, and 64 deg in p2, which agrees with R8. With
       the budget Rc of about 25 kohm per slice the model gives more than 80 deg in both phases,
       before the pole of Rc with the stage-1 output capacitance. The same model needs Rc above
       about 17 kohm per slice for 55 deg in p1, while p2 keeps at least 64 deg down to 0 ohm. The
       p2 row alone therefore sets no lower bound on Rc.
     - Not built yet. Rule "Stability of the autozero loop", rows ``c2v:spec:autozero_pm_deg``
       and ``c2v:spec:autozero_err_mv``.
   * - S4
     - Stage 2 has no signal that marks the last integration, since the block gets only p1,
       p2, ``rst`` and the enables, and ``rst`` arrives in the next conversion. Sampling in
       every p2 and amplifying in every p1 leaves far too little time. No row measures stage 2.
     - Holds. The stage-1 output holds the integrated value only in p2, because p1 autozeroes
       the amplifier, so ``rst`` comes too late to mark the sample. For the other reading, one
       slice has GBW = 70 uS / (2 pi x 3.2 pF) = 3.5 MHz and a gain of 4 gives beta of at most
       1/5, so tau is at least 227 ns. In mid (500 ns) exp(-500/227) leaves 11 %, and in fine
       (125 ns) 58 %. Even the 5.2 MHz stage 2 of the reference thesis (section 3.8) leaves
       3.7 % in mid. The reference thesis clocks stage 2 at the first-stage rate divided by N
       (section 3.2.4).
     - Not built yet. Rule "Stage-2 timing", row ``c2v:spec:stage2_error_pct``.

Third round: the slice probe and the cascoded stage 2
-----------------------------------------------------

A probe of the slice on the kit's models showed that the plain common-source stage 2 of the plan
reaches only about 61 dB, because the latch margin of R7 holds stage 1 near 22 dB. It also showed
that the gate capacitance of the pair is four to five times the first-cut 75 fF. The plan was
changed. Stage 2 carries an NMOS cascode, the two sizings of the probe bound the trade of offset
against phase margin, beta counts the input capacitance of every connected slice, and the slice
has rows of its own. One reviewer took that change and found R16 to R24. The equalize pulse and
the p1 Miller capacitor that came out of them went to one more reviewer, who found R25 to R28.
R16 to R24 were checked here, and R25 to R28 were checked against the probe decks that their
reviewer reran. A second probe then sized the slice with ``nf=1`` fingers under every fix below
(sizing s4 of the architecture). It meets the gain, swing, current, latch and slew budgets and the
10 mV offset row, and it misses the four-slice p1 margin by 2.7 deg, which a larger Cc buys back
only at the cost of GBW and slew.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix in the plan
     - test or run
   * - R16
     - With 1 V of differential output the low output sits at 0.25 V. In sizing B of the probe
       M8 has a vdsat of 0.215 V at ss and 125 C, and M8C in weak inversion needs about 0.14 V.
       The best stage-2 gain there over any M8C gate voltage from 0.55 V to 0.95 V is then
       33.8 dB (38.2 dB at ff and 125 C), and the slice reaches at most 57.5 dB against the
       60 dB of ``swing_gain_db``.
     - high
     - The unit of M6, M7 and M8 has a vdsat under 0.12 V at 125 C. The gate of M8C is set by a
       replica that holds the Vds of M8 at its vdsat plus a fixed margin, and the offset of M6
       and M7 is bought with area within C1.
     - The row ``swing_gain_db`` at 13 corners, compared at tt with the slope of a DC sweep in
       ``tests/test_slice_swing.py``. The sizing study holds every trial to 61 dB, and its chosen
       trial reads 62.08 dB at ss, 1.62 V and 125 C (``doc/sizing.rst``).
   * - R17
     - A falling output draws Cc dV/dt from its stage-1 output, and only I4 (0.98 uA) can
       source it. Four slices slew 3.2 pF at 1.23 V/us, so 0.5 V a side takes 0.41 us instead
       of 0.25 us. The time that is left needs a 2.8 MHz crossover, but sizing B crosses at
       1.69 MHz at ss and 125 C and settles in about 1.06 us against 0.8 us. The constraint
       N I2 / (CL + Cc) does not see this.
     - high
     - The slew rate is taken as min(N I4 / Cc, N I2 / (CL + Cc)) and held at 2 V/us or more.
       I4 is therefore at least 1.6 uA per slice, which costs about 2.2 uA more per slice within
       the 22 uA budget. The gm1 budget holds at ss and 125 C.
     - The row ``slew_v_per_us`` at 13 corners, compared at tt with min(N I4 / Cc, N I2 / (CL +
       Cc)) in ``tests/test_slice_benches.py``. The s4 sizes missed it with Cc = 3.2 pF. The
       sizing study holds 2.1 V/us with Cc2, and with Cc2 = 2.4 pF the same devices slew at
       2.45 V/us at the worst corner (``doc/sizing.rst``).
   * - R18
     - The kit's ngspice models choose their bin by the total W but evaluate W/nf. An
       ``nfet_01v8`` written as ``W=3.36 nf=8`` carries 0.89 uA at the gate voltage of M6, where
       eight ``nf=1`` fingers carry 4.5 uA, and a pair written as ``W=112 nf=14`` stops ngspice
       with "could not find a valid modelname". Both cases were rerun here.
     - medium
     - Each device of a block is netlisted as one ``nf=1`` instance per finger, repeated without
       ``m=``.
     - ``tests/test_fingers.py`` checks that every committed netlist holds ``nf=1`` instances
       only, and that the schematic and the extracted ``diffpair_ds`` give the same drain current
       within 1 % at about 4.7 uA a side, while the same pair written with ``nf=4`` reads 21.75 %
       low. The slice netlist writes one ``nf=1`` instance a finger, and ``tests/test_slice.py``
       runs M6 and M8 as diodes at 0.58 uA a finger and holds their Vgs within 0.1 mV.
       ``tests/test_slice_extracted.py`` compares the operating points of the schematic and of
       the extracted slice at tt, 1.8 V and 27 C on 38 branches (one finger of each device group
       and the ``vdda`` current) and holds each within 2 %. Every branch agreed within 0.001 %
       but the Rc switches, which carry only leakage and read -0.32 % apart.
   * - R19
     - Rc = 40 kohm was derived from gm2 = 50 uS, but the long M8 unit gives a gm8 of 32 uS to
       52 uS. At ss and 125 C the value of 1/gm8 reaches 31 kohm, and the four-slice p1 margin
       falls to 48 deg in a model and to 35 deg in the probe. No Rc from 40 kohm to 200 kohm
       gives sixteen slices more than 44 deg.
     - medium
     - Rc is a sizing variable, held to an Rc gm8 of at least 2 at ss and 125 C, and the bound on
       C1 follows from it. The p1 margin of sixteen slices is printed but is not a constraint,
       and the 16-slice stage gets its own answer later.
     - The row ``p1_pm_deg`` at 13 corners with one and four slices, compared at tt with a
       two-pole estimate in ``tests/test_slice_p1loop.py``. The sizing study varies Rc, holds Rc
       gm8 at 2 or more at ss and 125 C (2.34 for the chosen trial) and prints the sixteen-slice
       margin, 23.1 deg at ss, 1.98 V and -40 C (``doc/sizing.rst``).
   * - R20
     - With N Cin on the summing node (3.65 pF in mid) a residue e puts 4.56 e on the output
       instead of 3.44 e. The 0.25 mV limit of ``autozero_err_mv`` then allows 1.14 mV a step,
       where it is meant to hold 1 mV.
     - low
     - The limit is 0.2 mV, and 0.18 mV since the second probe put Cin at up to 440 fF
       (5.3 e).
     - Not built yet. Planned: the ``autozero_err_mv`` row of the C2V stage.
   * - R21
     - A probe of the coarse setting with one of four s4 slices on found this case. The tail and
       pair drains of the three disabled slices float, and the summing-node step pulls them to
       about -0.2 V. They recover through their junctions, which moves the output by about 1 mV
       with a time constant near 2 us, beyond the coarse settling window.
     - medium
     - No node of a disabled slice is left floating. Its enable devices tie every internal node
       to a defined voltage, which is chosen for a low gate capacitance of the disabled pair,
       and that capacitance is measured and counted in beta.
     - The enable ties of the slice hold the tail, the fold nodes, the stage-1 outputs, the node
       under M8C and the bias nodes of a disabled slice at a rail (``tests/test_slice.py``), and
       ``op.cin_off_ff`` of the slice operating-point bench prints the disabled pair's input
       capacitance. The coarse settling run of the C2V stage is not built yet.
   * - R22
     - A probe of the mid settling with four s4 slices found that Cc trades the binding settling
       row against the own p1 margin. It gave 706 ns and 48.7 deg at 2.8 pF, 774 ns and
       52.9 deg at 3.2 pF, and 835 ns and 56.7 deg at 3.6 pF, against limits of 800 ns and
       55 deg. The p2 loop is overdamped (90 deg to 98 deg) at a crossover of only 1.3 MHz to
       2.1 MHz.
     - medium
     - The sizing study holds the p2 crossover at 2.2 MHz or more beside the p1 margin, with Cc
       as a variable. If no sizing meets both, the next design steps are a Cc switched in during
       p1 only or a level shift in front of M8, and each goes to a review before it is built.
       No limit is eased.
     - The sizing study varies Cc2 and dCc beside the other sizes and holds the p2 crossover at
       1.8 MHz (R27). Its chosen trial reads 1.92 MHz and 59.6 deg (``doc/sizing.rst``). The
       ``c2v`` rows ``mid_settle_ns`` and ``autozero_pm_deg`` are not built yet.
   * - R23
     - A probe of the p2-to-p1 edge with four s4 slices and ideal switches found this case. Each
       p1 starts with the outputs up to 0.5 V a side away from ``vcm``. Closing the autozero
       switches puts 0.43 V to 0.88 V of differential on the summing nodes and steers the pair
       fully, and the autozero loop rang for more than 2 us at ss, 1.62 V and -40 C with any
       fixed Cc, while p1 lasts 500 ns in mid. ``autozero_err_mv`` would fail, and its bench as
       first planned, with the autozero before the step, could not see it.
     - high
     - An equalize pulse ``peq`` shorts the two outputs, the two Cc nodes and the two summing
       nodes for the first 20 ns of p1 and of rst. In the probe the stage recovered to 0.18 mV
       in 76 ns to 201 ns at five corners, and in 0.7 us to 2 us without the short of the Cc
       nodes. ``autozero_err_mv`` is measured in a p1 that follows a p2 ending at 1 V
       differential.
     - Not built yet. Planned: the ``c2v`` row ``autozero_err_mv``, taken from the short-form
       bench as a settle phase followed by an autozero phase.
   * - R24
     - This case resolves R22. With a fixed Miller capacitance, p2 settling and the p1 margin
       pull Cc in opposite directions.
     - medium
     - Cc2 is always connected, and dCc is added in p1 only, with its switched plate floating in
       p2. In the probe a Cc2 of 2.4 pF with a dCc of 1.6 pF gave at least 60.4 deg in p1, at
       most 630 ns in p2 and at most 96 ns of recovery at five corners.
     - The sizing study chose Cc2 = 2.4 pF and dCc = 1.6 pF, and the slice benches run at Cc2 in
       p2 and Cc2 + dCc in p1 (``tests/test_sizing.py`` holds them to the default ``Slice``). The
       ``c2v`` rows are not built yet.
   * - R25
     - In rst the tie of the summing nodes to ``vcm`` and the autozero switch are both closed for
       the whole phase and open at the same edge, so the summing nodes end rst between ``vcm``
       and the offset. With a 10 mV offset they held 5.6 mV to 6.3 mV where 10 mV was expected,
       and the output after the first p2 read 28 mV to 33 mV instead of 10 mV. This was seen at
       tt, at ss with 1.62 V and -40 C, and at ff with 1.98 V and 125 C. Every conversion starts
       with rst, and no row measured the end of rst.
     - high
     - The tie is closed during ``peq`` only, which is the first 20 ns of rst, and it is open for
       the rest of rst. The review run captured 9.998 mV. ``autozero_err_mv`` is measured at the
       end of rst as well.
     - Not built yet. Planned: the ``c2v`` row ``autozero_err_mv`` at the end of rst.
   * - R26
     - At ss, 1.62 V and -40 C the recovery takes 81 ns with equalize switches of 1 kohm,
       189 ns with 5 kohm and 1.5 us with 20 kohm. Complementary switches of 1 um have 117 kohm
       there with regular-Vt devices and 10 kohm to 30 kohm with lvt devices. A dCc switch of
       20 kohm costs 9 deg of the p1 margin.
     - medium
     - The equalize and dCc switches are lvt devices of about 6 um. An own row holds them under
       5 kohm from 0.25 V to 1.25 V at 13 corners.
     - Not built yet. Planned: the ``c2v`` rows ``p1_switch_kohm`` and ``autozero_err_mv``.
   * - R27
     - A bound of 2.2 MHz on the p2 crossover rejects passing points of the probe itself
       (774 ns at 1.46 MHz and 630 ns at 1.88 MHz), because slewing sets most of the settling
       time.
     - medium
     - The sizing bound is 1.8 MHz, and the best trial is confirmed by the settling transient of
       the four-slice stage.
     - The study holds the p2 crossover at 1.8 MHz, and ``benches/size_settle.sp`` confirms the
       chosen trial at 13 corners with ideal switches and a behavioural ICMFB: 605 ns at ss,
       1.62 V and -40 C (``doc/sizing.rst``). The ``c2v`` rows are not built yet.
   * - R28
     - A reference taken "with p1 held for 5 us" makes each short-form run 6.5 us long. That
       adds about 15 CPU-minutes over 13 corners and goes past the budget of 110 CPU-minutes.
     - low
     - The reference is the p1 operating point from which the bench starts. In the review runs
       it equals a long p1 to within 1 nV.
     - Not built yet. Planned: the ``c2v`` row ``autozero_err_mv`` and the CI budget line.

Block assembly review
---------------------

The block assembly of the layout went to one reviewer, who worked the kit's rules and three Magic
runs. The assembler of ``aster_tiles/block.py`` and the slice layout carry the fixes below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix in the plan
     - test or run
   * - R29
     - A met4 track across a ``cap_mim_m3_1`` unit joins both plates to its net, and foreign met3
       must keep 1.34 um from a plate, so a met3 drop into the middle of an array is illegal.
     - high
     - Cells with MiM units carry met3 and met4 obstructions over the plates with a 1.34 um halo,
       tracks keep out, pins are reached at the spine ends, and only quiet nets cross an array,
       on met5.
     - Partly built. The assembler reads every obstruction and pin of a cell's LEF and refuses
       block wiring that enters an obstruction or comes within 0.3 um of a pin on another net
       (``tests/test_block.py``, a case just past and one just inside the spacing). The slice
       holds no MiM unit, so its ``drc`` and ``lvs`` do not exercise the halo, and the
       ``caparray`` LEF does not yet carry it. Planned: the ``amp`` block.
   * - R30
     - Each cell put all spines on its right, so a pair's mirror image fell where the cell had no
       pin, and a clock track beside one summing-node track only couples about 22 fF.
     - medium
     - Cells mirror the spines of a matched pair about their own centre, shared tracks are a
       palindrome about a ``vss`` shield, clocks run only beyond a shield, and an own check holds
       each matched pair to equal extracted capacitance within 0.1 fF.
     - Partly built. Every array cell of the slice places the spine of one net of each pair on
       its left, at the mirror image of the other through the array centre, and the slice's
       met4 tracks are a palindrome about ``vcmc`` with a supply track between every two signal
       tracks. The ``resistor`` cell keeps its spines on the right. The matched-net check is not
       built yet (``slice:matched_nets``).
   * - R31
     - Magic declares every p+ tap as the substrate, so an unwired p-tap ring matches in LVS, and
       a ring check by net name passes it.
     - medium
     - At block level ``rings`` follows metal only from each ring to its assigned block pin.
     - ``aster_tiles.checks.block_rings`` joins tap, licon, li, mcon and met1 to met4 only, and
       ``make check`` runs it on the slice (18 of 18 rings). ``tests/test_block_rings.py`` removes
       the met3 drop of one p+ ring's ``vss`` spine, and the check fails on that ring while LVS
       still matches.
   * - R32
     - ``signoff`` checks only listed cells, with flat LVS, so a level that no configuration
       lists is never judged.
     - medium
     - Every level (``slice``, ``amp``, ``c2v``, ``c2v_top``) is a listed cell with its six views.
     - The slice is the listed cell of ``signoff/slice.toml``, and its ``drc``, ``lvs`` and
       ``pex`` pass. Its LEF, symbol, Verilog-A model and datasheet page are not built yet, nor
       the other levels.

Primitive layout
----------------

These points come from building and checking the primitives. Each names the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - id
     - finding
     - status and run
   * - P1
     - The MiM corners of the kit move every group of ``caparray_ds`` by about +14 % and -12 %.
       The locked corners never set the MiM corner, so the sign-off runs the typical value only.
     - Listed miss. ``scripts/cap_corners`` on the extracted array gives Ci 964 fF and Ccmfb
       725 fF at the high corner, beyond the 880 fF and 660 fF of the rows, and Ci 741 fF and
       Ccmfb 558 fF at the low corner. The ratio of each matched pair stays within 0.007 %.
       The gain of the C2V stage follows Cs0 / Ci, so it moves with this corner too.
   * - P2
     - Magic counts its metal4-to-metal3 overlap (84 aF/um2 and its fringe) across the top plate
       of every MiM unit, where the capm plate lies in between. Extracted groups read about 6 %
       above the kit's model for that reason.
     - Open. ``tests/test_benches.py`` shows 799.8 fF on the schematic (equal to the hand value
       2 fF/um2 x (6.92 + 0.15 um)^2 x 8) and 847.9 fF extracted. Which value the silicon takes
       is not settled here, and the rows allow 10 %.
   * - P3
     - Every trunk of an array runs the full width, so trunks of different groups lie side by
       side for the whole array. In the extracted ``caparray_ds`` the top plates of Ci+ and Ci-
       couple by about 40 fF, and their bottom plates by about 43 fF.
     - Open. Read from the extracted netlist of ``signoff sim signoff/primitives.toml
       caparray_cap``. The coupling is symmetric, so the ratio rows hold. Trunks that stop at
       their last unit would cut it.
   * - P4
     - Channel heights follow the nets in each channel, so rows of a cross-quad pair are not
       evenly spaced. A and B still share one centroid, because each core row holds one unit of
       each, but in ``diffpair_ds`` that point sits 0.25 um above the middle of the outer rows.
     - Open. The ``centroid`` check counts placement steps, as the specification asks, and
       passes. The offset was read from the unit positions in the GDS.
   * - P5
     - ngspice leaves the temperature coefficients of the kit's ``res_xhigh_po`` body out, because
       the body is a resistor given by an equation (``r = {...}``), and ngspice applies ``tc1``
       and ``tc2`` of the model card only to fixed values. The card asks for -2.47e-3/K on the body
       and -4.3e-4/K on the heads. ``resistor_ds`` reads 40.13 kohm at -40 C and 39.87 kohm at
       125 C in simulation, where the card gives 46.7 kohm and 31.4 kohm.
     - Open, a limitation of the kit's model under ngspice, filed with the kit as "ngspice does
       not apply tc1, tc2 to resistors with equation for r". ``signoff sim signoff/primitives.toml resistor_r --schematic`` at ss_1v62_m40c and
       ff_1v98_125c gave the simulated values. ``tests/test_benches.py`` works out the card's
       values and holds the 30 kohm to 50 kohm band of the rows against them, so the rows hold
       the drift that the simulation misses. The slice's phase-margin rows cannot see this drift
       in Rc.
   * - P6
     - The kit's resistor corners move ``res_xhigh_po`` by +15 % and -15 %. The locked corners
       never set them. Crossed with the card's temperature coefficients, Rc of ``resistor_ds``
       would span about 27 kohm to 54 kohm.
     - Listed miss. ``scripts/res_corners`` on the extracted pair gives 46.5 kohm at the high and
       34.5 kohm at the low corner at 27 C, inside the band. Scaled by the card's coefficients,
       the high corner at -40 C gives 54.1 kohm and the low corner at 125 C gives 27.1 kohm,
       outside the band. The slice sizing must hold the autozero margin over that span of Rc.
   * - P7
     - Magic's resistance extraction gives each end of a segment a few ohms of contact and head
       metal on top of the head resistance in the kit's model, so the extracted resistors read
       about 1 % high.
     - Open. ``tests/test_benches.py`` shows 40.09 kohm on the schematic, 40.11 kohm worked out from
       the sheet and head resistance, and 40.48 kohm extracted. The pair stays matched within
       0.002 %.
   * - P8
     - At equal emitter currents the group of eight runs at an eighth of the unit's density, and
       the kit's pnp has less current gain there. The collector current of the group falls
       further below the emitter current, so ΔVbe reads about 1.2 % above kT/q ln 8.
     - Open, a property of the device. The ``pnp3x3_vbe`` bench gives 54.42 mV on the schematic
       against 53.79 mV for kT/q ln 8 at 27 C. ``signoff run signoff/primitives.toml`` gives +1.21 %
       to +1.37 % over the 13 corners after extraction, and at equal densities (1 uA and 8 uA)
       the unit and the group agree within 0.015 mV.
       A bandgap that sets its currents at the collectors would not see the gain term.
