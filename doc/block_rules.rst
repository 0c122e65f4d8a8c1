Block rules
===========

The C2V stage autozeroes its amplifier in p1, integrates the sensor charge on Ci in p2 over 16, 8
or 4 cycles, and passes the result to a gain-of-4 stage 2. The locked rows judge the amplifier
alone or in p2, always from a settled state. The rules below cover what they cannot see: the start
from zero, the common mode that autozero sets, the loop in p1 and the timing of stage 2. Every
block that is built (``slice``, ``cmfb``, ``icmfb``, ``osdac``, ``c2v`` and ``c2v_top``) must meet
them, and each rule comes with the bench and the row that will show it. Until that row passes, you
keep it in ``signoff/pending``.

The rows are the project's own and go into ``signoff/c2v.toml``. Their limits reuse figures that the
sign-off already uses (55 deg, the 1 mV band of the settling rows and the 10 mV operating-point
check of the loop bench), so none of them is looser than the specification.

.. list-table::
   :header-rows: 1
   :widths: 22 22 18 38

   * - row
     - figure
     - limit
     - corners and setting
   * - ``powerup_from_zero``
     - ``powerup.cm_err_mv``
     - at most 10 mV
     - 13 corners, mid
   * - ``gate_cm_v``
     - ``azcm.gate_cm_v``
     - 0.55 V to 0.70 V, or 0.89 V to 0.91 V if the gates are specified at 0.9 V
     - 13 corners, mid
   * - ``sum_cm_move_mv``
     - ``azcm.sum_move_mv``
     - -10 mV to +10 mV
     - 13 corners, mid
   * - ``autozero_pm_deg``
     - ``loop_az.pm_deg``
     - at least 55 deg
     - 13 corners, mid, and the three stretch corners in coarse
   * - ``autozero_err_mv``
     - ``az.err_mv``
     - at most 1 mV
     - 13 corners, mid
   * - ``stage2_error_pct``
     - ``conversion.s2_err_pct``
     - at most 0.1 %
     - tt_1v80_27c and ss_1v62_m40c, mid and coarse

Start-up from zero
------------------

The stage must reach its working state from any power-up, and the state with the amplifier
inputs and outputs at ``vdda`` must not be able to hold. Nothing in the stage pulls an output
down except the stage-2 NMOS devices, and they turn off with the input pair. The output CMFB can
only turn the PMOS loads off, and the ICMFB reaches a summing node with 0.4/3.40 of its output
swing (0.19 V to 0.23 V over the supply range), so neither can break the state.

``c2v`` therefore carries a start-up switch on each amplifier input that holds the input at
``vcmi`` while the autozero feedback is open, until the output CMFB has settled. The signal that
drives it is added to the pin table and to the switch table with its timing. A self-timed
circuit inside ``c2v`` may drive it instead of a pin, provided that the power-up bench shows it.

The power-up bench (``benches/powerup.sp``) starts every node at 0 V, ``vcmc`` included, and
ramps ``vdda`` and ``vddx`` to ``{vdd}`` in 10 us with the mid clocks running from the start. It
prints ``powerup.cm_err_mv``, the distance of the output common mode from ``vcm`` at the end of
the second conversion after the ramp, and it fails when the amplifier inputs are outside the
range of the ``gate_cm_v`` row at that time. Its run time must be entered in the CI budget of
``c2v`` when the bench exists, because it is the longest transient of the stage.

Common mode at the amplifier inputs
-----------------------------------

Unity feedback in p1 puts the amplifier inputs at the output common mode (``vcm``, 0.9 V) unless
the feedback is level-shifted, and the slice rows are run at ``vcmi`` (0.55 V to 0.70 V). The
CDS network must therefore be drawn with every p1 switch, and one of two choices must be made:

* Level-shift the autozero feedback from ``vcm`` to ``vcmi``, so the gates sit at ``vcmi`` in
  both phases.
* Specify 0.9 V at the gates and run every slice bench (the operating-point bench of R1,
  ``gain_db`` and ``offset_3sigma_mv``) at 0.9 V. At 1.62 V this leaves the pair and its tail
  0.72 V instead of 0.92 V.

Either way, a listed switch must hold each summing node at ``vcmi`` in p1. Without it the summing
nodes have no DC path in any phase, and no net sensor charge reaches Ci. If series CDS capacitors
are used, their value goes into the common-centroid ``caparray`` with Ci and Ccmfb, and beta is
recomputed with the divider Ccds / (Ccds + Cin). For 400 fF that divider is 0.57 in mid and 0.25
in fine.

The common-mode bench (``benches/autozero_cm.sp``) runs the short-form ``c2v`` transient and
prints ``azcm.gate_cm_v``, the amplifier-input common mode at the end of p2, and
``azcm.sum_move_mv``, the summing-node common mode at the end of p1 minus that at the end of p2.
The gate figure must lie inside the input range that the slice rows are run at. The move must
stay within 10 mV, because 1 % of mismatch in Cp (15 fF) turns each millivolt into 15 aC. At the
limit that is 1.5 mV differential at the stage-1 output after 8 integrations, against 30 mV to
52 mV for the 0.20 V to 0.35 V move that plain unity feedback gives. Run the bench once with Cp
on one side raised by 1 % and compare the output offset with that figure.

Stability of the autozero loop
------------------------------

In p1 the amplifier runs at beta near 1, so its crossover is about four times that of p2
(13.9 MHz against 3.3 MHz in mid). The p1 loop must keep at least 55 deg of phase margin, and the
autozero must settle before p1 ends. Both rows are constraints of the sizing study, because the
p2 rows alone allow a small Rc. By the two-pole estimate in the design review (case S3), an Rc
below about 17 kohm per slice passes ``mid_pm_deg`` and falls under 55 deg in p1.

Connect the autozero switches to the ``fo`` side of the ``ao``/``fo`` strap. The loop bench then
opens the p1 loop with the same differential probe, holding p1 instead of p2, and it anchors any
floating node as the p2 loop bench does. It prints ``loop_az.pm_deg``. The short-form ``c2v``
bench prints ``az.err_mv``, the differential amplifier output at the end of p1 against the value
that it settles to when p1 is held.

When ``autozero_pm_deg`` exists, give the shorted-Rc fault a second ``[[fault]]`` entry against
it. The estimate puts that short at about -29 deg in p1, and the LVS entry of R8 stays.

Stage-2 timing
--------------

The stage-1 output holds the integrated value only in p2, so stage 2 must sample it in the p2 of
the last integration and amplify it afterwards for a time of its own. ``c2v`` gets the following
clock pins, and the switch table lists their timing per setting.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - pin
     - use
   * - ``s2_sample`` and complement
     - asserted during the p2 of the last integration of a conversion and deasserted before that
       p2 ends
   * - ``s2_amplify`` and complement
     - asserted from the following p1 for half a conversion, never together with ``s2_sample``

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - setting
     - conversion
     - amplify time
     - time constants at 227 ns
   * - fine
     - 8 us
     - 4 us
     - 17.6
   * - mid
     - 16 us
     - 8 us
     - 35
   * - coarse
     - 32 us
     - 16 us
     - 70

A settled output to 0.1 % needs 6.9 time constants, so every setting has ample time. The stage-2
sampling capacitors load the amplifier outputs in the last p2 of every conversion, so the settling
bench carries them on those outputs.

The conversion bench (``benches/conversion.sp``) runs one full conversion and the stage-2
amplify phase that follows it. It prints ``conversion.s2_err_pct``, the stage-2 output at the
end of its amplify phase against the value that it settles to when that phase is held, in percent
of the stage-2 output step. The fine setting runs once the 16-slice ``c2v`` is built.
