Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements and the plan, and a second set of cases came later from a reading of the plan and the requirements alone. Each case below was worked through the plan, the plan was changed where it held, and each line names the run that now covers it. Figures come from the schematic runs named in the last column, at the corners given there.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The squarer's range was taken at the large device's cut-off. The small device cuts off first, at sqrt(2 I_T/(k K1)): 0.36 V with m = 0.5 against a largest input of 0.43 V, so the output at 0.3 V came out 1.2 dB high and span fell under 20 dB at ff_hot.
     - binding rows
     - m = 0.9 with k = 3, IB_t = 2 uA a pair, pair unit 2/22.5. The edge moves to about 0.46 V and the loop gain in range is 0.45.
     - sqrange bench at tt, ss_cold and ff_hot (IB', c, residual, edge); sweep bench at every corner.
   * - The mismatch budget left out the pair offsets and took too little for the followers, about 0.48 dB against 0.4 dB.
     - binding row
     - Pair units 2 um wide, followers and replica large, every term in the budget.
     - mid bench, 30 fixed-seed samples at tt.
   * - Power-down shunted ibias to vss, so the reference kept flowing from vdd, at least 1000 nA against 200 nA.
     - binding row
     - A series switch opens ibias. The benches feed ibias from a PMOS mirror on vdd whose copy is counted in the supply.
     - pd bench at every corner.
   * - The low end was aimed exactly at the 0.5 uA limit, and 1% of IB' moves it 0.4 dB.
     - binding row with no margin
     - Imin aimed at 0.39 uA, ends at 0.43 and 5.9 uA.
     - sweep bench, cover_db at tt.
   * - The planted fault "m doubled to 1" is caught by nothing, since with k = 3 the loop never reaches one and the curve does not depend on m.
     - faults check
     - The fault is m = 1.8 (feedback sinks 7.2x the diode). Loop gain rises to 0.85 to 0.89.
     - feedback_doubled fault, expected to fail loop_gain.
   * - The combiner's copies sat 0.37 to 0.73 V of drain voltage away from the devices they copy. At 0.3 V control each 1% of copy error moves Iout by 0.9 dB.
     - binding rows
     - Both copies run at the voltage of the device they copy: cascoded Io1 collectors and copies on one cascode bias, and an Io2 sink whose cascode follows fb2, folded onto iout through a common-gate pfet.
     - combiner bench at tt, ss_cold and ff_hot, at 1.62 and 1.98 V.
   * - At ss_cold and 0.9 V control the follower put the small device's gate at 1.50 V against its drain at 0.97 V, out of saturation.
     - specification requirement
     - Servo floor current set so the ss_cold shift stays under 0.54 V.
     - headroom bench at ss_cold, gated by the project row sat_margin.
   * - The voltage scale moves with sqrt(K), and with 0.5 um devices span fell to 19.4 dB at the slow-hot crossing.
     - binding row at a crossing
     - Target u from 0.3 to 3.75, units 2 um wide, taps made from a replica of the pair unit.
     - sweep at the crossings (make crossings), results in the datasheet.
   * - Below the control range the quadratic folds back, so an AGC loop starting from 0 V sees its gain rise as the control falls and latches at the rail.
     - product hazard
     - The ladder clamps the shifted control at the image of a tap near the bottom of the range.
     - sweep bench, foldback_db, gated by the project row foldback.
   * - The binding curve rows can pass without the extracted core ever being simulated, and the missing-via fault needs LVS, which a models configuration does not run.
     - binding rows
     - The core gets its own configuration of kind analog once it is drawn, and the sweep rows run on its extracted netlist.
     - not built yet: the core layout and its configuration stand in the pending list.
   * - The servo phase margin can be measured where the servo is idle (at its floor current), which passes trivially.
     - binding row
     - The servo bench probes the loop at vctrl = 0.3, 0.6 and 0.9 V at every corner, reports the worst margin among the points where the loop regulates, and fails when no unity-gain crossing is found at 0.3 V.
     - servo bench at every corner.

Results of the review runs
--------------------------

All from ``signoff run signoff/legexpo.toml`` on commit 0474a35 in a fresh clone, schematic.

- One squarer, loop closed, swept to +-0.5 V (sqrange): the largest departure from IB' + c Vin^2 over |Vin| up to 0.42 V is 1.19% at tt, 1.75% at ss_cold and 0.77% at ff_hot, and the residual passes 2% at 0.445, 0.430 and 0.470 V. IB' is 1.74 uA at every corner and c is 12.5, 14.1 and 10.5 uA/V^2. The project row square_law holds it at 2%.
- Operating point at ss_cold with vctrl = 0.9 V (headroom): the least Vds - Vdsat over every conducting device of the macro, switches, the power-down buffer and the lower parts of series stacks left out, is -68 mV, in the control follower's extra 0.1 uA sink, which runs in triode. Every squarer device keeps at least 89 mV (a feedback sink). The project row sat_margin is therefore not met and stands in the pending list.
- Combiner copy at 1.62 and 1.98 V into the bench load (combiner): the output is within 0.51% of 2 Io1 - Io2 over the control range at every corner and both supplies. The project row combiner_copy holds it at 1%.
- Power-down with the reference from a PMOS mirror on vdd (pd): 36.8 nA at tt, 33.8 nA at ss_cold and 42.4 nA at ff_hot.
- Fold-back (sweep from 0 V): the output below 0.3 V rises 1.64 dB above its 0.3 V value at tt, 3.78 dB at ss_cold and 1.26 dB at ff_hot. The converter's minimum sits near 0.29 to 0.3 V, above the clamp level near 0.22 V, so the project row foldback is not met and stands in the pending list.
- Servo loop, probed at vctrl = 0.3, 0.6 and 0.9 V (servo): the worst margin where the loop regulates is 54.3 deg at tt, 53.3 deg at ss_cold and 60.6 deg at ff_hot. At 0.3 V the loop regulates at every corner, with a DC gain of 20 to 85.
- Planted fault with the feedback sinks doubled (m = 1.8): the loop gain rises to 0.85 to 0.89 over the three corners and the loop_gain row fails, so the fault is caught.
- The crossings (slow at 70 C, fast at 0 C and 1.62 V, resistor corners against transistor corners) have not been run on the whole converter yet. ``make crossings`` runs them.
