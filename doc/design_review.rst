Design review
=============

The C2V stage is a switched-capacitor front end whose two-stage amplifier is made of identical
slices. Its plan went through two reviews before any block was built. Today the primitives
``diffpair``, ``mirror``, ``guardring`` and ``caparray`` exist, with the project's own ``rings``
and ``centroid`` layout checks, and ``signoff run signoff/primitives.toml`` signs them off. Every
finding of the two reviews waits for the block, test or run that covers it, and each one is
marked "not built yet" with the test that is planned for it. The open items stand in
``signoff/pending`` until their tests pass.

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
     - Not built yet. Planned: a slice operating-point bench at ss_1v62_m40c and ff_1v98_125c at
       both ends of ``vcmi`` that prints the tail current and tail Vsd, the
       ``slice:spec:offset_3sigma_mv`` row, ``make mc N=300``, one comparison of the 40-sample
       figure with the kit's matching constant, and a params test. The ``diffpair`` primitive
       accepts a plain pfet today, because the refusal belongs to the slice parameter object.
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
       ``vdda`` plus ``ibias``.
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
     - Not built yet. Planned: an own row for that switch's resistance over 0.3 V to 1.5 V at
       13 corners, and the loop bench at ss_1v62_m40c on the extracted ``c2v``.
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
     - Not built yet. Planned: an own slice row for the sign of the stage-1 differential
       conductance over 40 samples at ss and ff, and an overload-recovery transient over the
       same samples.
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
     - Partly run. ``.ci/run`` prints the wall and CPU time of every stage. With all six
       primitives, their rows, the layout checks and the views, a clean clone took 168 s wall
       and 8.3 CPU-minutes on 8 cores, and 287 s wall and 7.8 CPU-minutes pinned to 2 cores with
       ``taskset -c 0,1``. These runs cover the primitives only, so the budget of the slice and
       ``c2v`` rows is still open (``study:ci_two_cores``).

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
