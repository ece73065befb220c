Design review
=============

The plan of ``nic_osc`` was read by reviewers who had only the specification and the plan, and who worked
concrete failing cases. Rows 1 to 8 come from the first round, rows 9 to 13 from the review of the
revised plan (Design review of the NIC oscillator plan, both tables), and rows 14 to 16 from the cases
of a second reading of the plan that held. Row 17 comes from the first extracted layout, and rows 18
to 25 from a review of the loop-gain change, whose cases were simulated on the extracted netlist of
A = k = 2 except rows 24 and 25, which were reasoned. Rows 26 to 30 come from a second review of the
final sizing on its extracted netlist, of which row 30 was reasoned and the others simulated. Cases
of that review that repeat earlier rows are entered there. Rows 31 to 33 come from runs of the extracted
cell of 11005eb at crossing corners (Design review of the NIC oscillator plan, rows 31 to 33). Rows 34
to 39 come from a review of the repair sizing by a reviewer who had no part in it, simulated on its
extracted netlist and typed schematic, and row 40 from the crossing study. Rows 41 to 46 come from a
review of the low-threshold variant by a reviewer who had no part in it, worked through hand
calculations on single device operating points and two runs on its typed netlist at ss, -40 C and
125 C (an operating point and a DC transfer function at X). Its pole-zero run did not converge and its AC run did not
start, so rows 43 and 44 rest on hand calculation. Rows 47 to 52 come from a review of rodnic's
sizing plan by a reviewer who had no part in it, worked from rodnic's logs with hand calculations and
three single-device ngspice decks (Z mirror output conductance, M3 at small Vds at ff and -40 C, the
first buffer inverter at the z2 levels), without a run of the whole cell. Rows 53 to 67 come from a
review of rodnic's reworked prediction by a reviewer who had no part in it, who ran rodnic, the
accuracy harness and ngspice decks of its own (DC sweeps of the current into X, the AC impedance at X
with a Nyquist count, current pulses into X) on schematic netlists at tt. Rows 68 to 81 come
from a review of the dynamic-threshold connection, the saturation rules with the bias devices' Vds
credited, the bias chain at its own drain voltages and the topology search, by a reviewer who had no part
in them and worked from the specification, the plan and a description of the new equations with hand
calculations, without a simulation. Rows 82 to 88 come from a review of the variant with low-threshold
n devices, rodnic's sizing at 66 MHz, by a reviewer who had no part in it and ran its extracted netlist
with ngspice decks of its own (rest points, swing ends, single devices) and with ``signoff sim`` (start-up
with 0 to 40 fF added, Monte Carlo with seeds 1226 and 1, osc at every corner). Its fixes were reasoned,
not run. Row 90 records a fault found in the extracted cell at crossings of the ranges, and its
repair was not reviewed. Where the covering test is not built yet, the row says so and
``signoff/pending`` holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - 1
     - At ss_cold two p source-gate voltages and two saturation voltages need about 1.65 V at 10 nA/um
       against 1.62 V for the rate row and 1.5 V for start-up, and weak inversion slows the gate slew.
     - high
     - Both windows and the two saturation inequalities are worked at every corner in the sizing
       document. Rows out of reach got three recorded attempts and stay pending with their best figure.
     - ``make ss_cold`` and ``make attempts`` (schematic runs recorded in the sizing document). rodnic
       checks both windows and their overlap at every corner and at the start-up supply (``size.test``
       past-headroom and inside, ``compare.test`` headroom-bench against the headroom bench at tt).
   * - 2
     - Body effect was left out, and a well shared by M2 and M4 and tied to Y forward-biases the source
       junction of M4 when X and Y part during a jump.
     - high
     - M2 and M4 each sit in their own n-well tied to their own source.
     - LVS with body pins in ``signoff run``. rodnic's tables against ngspice at Vsb 0 and 0.6 V
       (``table.test`` point-sky_vsb0, point-sky_vsb6, body-effect); M1 is taken at Vsb = vdd / 2.
   * - 3
     - On a fast ramp a good cell reaches full swing before the supply settles and reads a negative
       count, and windows sized from the tt rate void good runs at slow corners.
     - high
     - The ramp lasts 10 predicted cycles, the count starts at the ramp's end, a running cell reads 0,
       and the last five cycles must agree within 2 %.
     - startup bench tests in ``tests/test_benches.py``, including one waveform counted by hand.
   * - 4
     - Halving one Z mirror keeps the slope between -R/2 and -R, so the planted mirror fault is not
       caught.
     - high
     - The fault is derived from rodnic's DC model (``rodnic dc``): the n Z diode at 32 units against 3
       in its output, above the 24 at which the model first puts the rest point off the negative slope
       at every corner (rodnic, Mirror fault).
     - ``make mirror_fault`` in ``make test``: nic_dc on the faulted copy at the nine corners of the
       configuration fails when any negative slope crosses zero current; the first turn lies 6.0 uA or
       more above zero. On the named cell mirror_ratio_tt (``make startup_tt``) catches it at tt, because
       the cell does not start at ss_cold without the fault, and the variant's [[fault]] mirror_ratio
       fails spec:startup at every corner.
   * - 5
     - The locked rows need about 90 runs per configuration, which at 60 s a run does not fit CI.
     - high
     - Runs are budgeted from the locked rows, and nic_dc and vdd_sweep are kept out of the sign-off
       configurations.
     - Run times of osc and startup on the extracted netlist and the time of ``make test``, recorded in
       the sizing document.
   * - 6
     - A MIM plate sized at the typical corner holds less than 200 fF at the low capacitance corner.
     - high
     - C is sized at the low capacitance corner with 5 % margin (11 um by 11 um, 217.5 fF there).
     - ``timing_cap`` row at ff_cold and ff_hot in ``signoff run``; cap bench test against a hand
       calculation. rodnic sizes C at the low corner (``cli.test`` past-cap and inside-cap at 209 and
       210 fF, ``table.test`` cap-sky130 and cap-sg13g2, ``compare.test`` cap-bench).
   * - 7
     - A cell whose rate is set by R and C alone is flat over the input decade.
     - medium
     - The cell runs in the bias-limited regime, so its rate follows iin.
     - ``rate_span`` row (iin_sweep) at every corner on the cell regenerated from rodnic: 6.29 at tt and
       4.46 or more at the fast corners, void at ss_cold, ss_hot and ss_hot_rlow, where the cell stops at
       10 iin/3 (``rodnic:rate_span``). rodnic logs the cell RC-limited at ib / 3 at tt
       (``rodnic:regime``). The accuracy study is not built (``rodnic:accuracy_study``).
   * - 8
     - Minimum Z-mirror units give about 8 % rate sigma/mean.
     - low
     - Target set at 3 %, with the Z mirrors to be sized from the mismatch slopes by rodnic.
     - ``rate_sigma`` row (30 samples). rodnic predicts the sigma from the kit's mismatch slopes through
       its rate model, where the bias mirrors carry the largest term (``compare.test`` sigma-monte-carlo,
       a listed miss at 0.060 against 0.0332, and sigma-monte-carlo-lvt, 0.057 against 0.0514). It does
       not size the Z mirrors for 3 % (``rodnic:sigma_prediction``).
   * - 9
     - When the bias stack gives way at low supply, the shortfall lands on M3, which latches in triode.
     - high
     - Vgs(M1) must stay above Vsg(p diode) + Vdsat and Vsg(M2) above Vgs(n diode) + Vdsat. Both margins
       are tabled at every corner in the sizing document.
     - ``startup`` and ``startup_low_vdd`` rows, and ``make ss_cold``. rodnic checks both inequalities at
       every corner and at the start-up supply and chooses the Z diodes from them at tt (``size.test``
       past-saturation_m3 and past-saturation_m4, ``cli.test`` lvt-m4-rest, ``compare.test`` headroom-bench).
   * - 10
     - A refusing rodnic stops ``make`` when every sizing fails a corner, and the rival has no top cell
       that the locked area row can read.
     - high
     - Exit 1 only at the tt target, ``--best`` with shortfall.txt, and the rival's top cell also named
       nic_osc.
     - ``cli.test`` past-cap and past-idd (exit 1, nothing written), best-cap and best-corner; ``size.test`` stops cases; ``make sizing`` writes the shortfall.txt files that
       ``signoff/pending`` cites. The rival's top cell is nic_osc in build/sky130_lvt.
   * - 11
     - Windows counted in floor cycles void runs that meet their rows at slow corners and at iin/3.
     - high
     - Every deck measures its settled period and extends its window up to 16 times the first one.
     - bench tests with a slow cell (extended), a dead cell and one past the cap (both void).
   * - 12
     - Most runs are at tt, where the windows hold the most edges, and the rival adds a configuration.
     - medium
     - Run times are taken at tt with mismatch and at ff, against a 45 minute CI target on 2 cores.
     - Run times recorded in the sizing document.
   * - 13
     - gm falls with temperature in weak inversion, so the cell may stop at iin/3 at ss_hot.
     - medium
     - gm R is checked at every corner and at the start-up supply, at the bottom of the decade.
     - ``rate_span`` row at ss_hot (iin_sweep runs iin/3 there). rodnic checks gm R at ib / 3 at every
       corner (``size.test`` past-gm_r, ``compare.test`` gm-r and least-gm-r). Its least gm R is 7.7 at
       ff_cold and 1.5 V, not at a hot corner, because the rest current of M3 and M4 falls at -40 C.
       ``make low_input`` in ``make test`` runs osc at a third of the design input current at ss_hot on
       the extracted cell regenerated from rodnic and fails without a settled rate; it runs at
       26.5 MHz.
   * - 14
     - A cell that rests after the ramp and then jumps to full swing showed no earlier cycle at X, so
       it read 0 or 1 however long it rested.
     - high
     - startup.cycles is the time from the ramp's end to the start of the first full-swing cycle over
       the settled period, rounded up, and 0 only for a cell already running.
     - startup bench test with a stand-in cell that rests 1 us after the ramp.
   * - 15
     - No figure was tied to ``out``, so a cell whose X still moved while ``out`` stayed at one rail
       could pass.
     - high
     - osc and startup are measured at ``out`` with a 10 fF load, counting only cycles that cross both
       10 % and 90 % of vdd, and void without one.
     - bench tests with a stand-in whose output stays inside the 10 % to 90 % band.
   * - 16
     - A signed prediction error passes a lone maximum however low the prediction is.
     - medium
     - rate_error_pct and idd_error_pct are 100 abs(predicted - simulated) / simulated.
     - osc post-script tests just beyond 25 % on each side. The rows run once rodnic writes its
       prediction (``nic_osc_sky130:spec:model_rate``, ``model_idd``).
   * - 17
     - With A = k = 1 the gain around Y at the jump time scale was near 1, and the extracted layout
       rested at X = 0.914 V at tt. Extraction adds about 40 fF on y and 25 fF on each of g1 and g2,
       and 40 fF on y or g1 alone stopped the schematic.
     - high
     - M3 and M4 twice M1 and M2, Z mirror gain 3 into Y, bias 15 uA, quiet routing of y, g1, g2, nd3
       and nd4.
     - rate, idd and startup rows on the extracted netlist in ``signoff run``. ``make margin`` (40 fF
       added on each of y, g1 and g2 still runs at tt, ss_hot and ff_hot).
   * - 18
     - At ss_cold Vgs(M1) is 0.784 V against 0.791 V for the p Z diode, so M3 sits in triode with
       16 mV across it and the bias source and sink in triode too. The cell rests at every input
       current, on the schematic as well.
     - high
     - None with pfet_01v8. Lower p density and the other attempts are recorded in the sizing
       document and all rest. The low-threshold rival is the planned answer.
     - ``make ss_cold`` and ``make attempts``. The rows stay on ``signoff/pending``
       (``rate``, ``idd``, ``startup``).
   * - 19
     - With A = k = 2 the extracted cell stopped above about 36 uA at tt and was dead at 10 iin/3 at
       tt, ss_hot and ff_hot, so the rate ratio was void at four corners.
     - high
     - Z mirror gain 3 into Y and the quiet routing. The cell now runs at 10 iin/3 at tt, ff_cold and
       ff_hot. At ss_hot it runs at 35 uA and stops from 42 uA, with M4 in triode.
     - ``rate_span`` row (iin_sweep). The miss at ss_hot stands on ``signoff/pending``, and rodnic's
       check at 10 iin/3 is not built (``rodnic:sizing``).
   * - 20
     - With A = k = 2, 20 fF added on each of y, g1 and g2 stopped the cell at ff_hot, and 10 fF
       stopped one mismatch sample at ss_hot.
     - high
     - As row 17. The margin target is to become a rodnic check at every corner.
     - ``make margin`` at tt, ss_hot and ff_hot. The check with mismatch is not built
       (``rodnic:sizing``).
   * - 21
     - With A = k = 2 two of six mismatch samples at ss_hot did not leave the rest point in about
       57 cycles, and with a ramp one took 11 cycles. startup_mc runs at tt only.
     - medium
     - Z mirror gain 3 into Y.
     - ``startup_mc_corners``, a binding row of the project with 30 samples each, at ss_hot, ff_cold and
       ff_hot on the named cell and at ss_cold too on the variant.
   * - 22
     - The supply current at ff_hot was 273 uA, and mean plus three sigma over six mismatch samples
       reached 301 uA.
     - medium
     - First inverter halved and quiet routing. Longer Z mirror and M3, M4 channels were tried and
       stopped the cell at tt. The divider takes 23.7 uA at ff_hot, and doubling its strings gave
       240 uA but lowered the ss_hot rate from 57.5 MHz to 54.1 MHz, so it was not taken.
     - ``idd`` row at ff_hot and ``idd_mc_hot``, a stretch row of the project with 30 samples.
   * - 23
     - The cell does not start at 1.5 V at tt, ss_hot, ff_cold or ff_hot.
     - high
     - None yet. It now starts at ss_hot. At the other corners the bias source is out of saturation.
       The second review found the negative resistance down to -3.35 kOhm at tt and gone at ff_cold
       at 1.5 V, and isolated p-wells for the n pair rescue only ff_hot.
     - ``startup_low_vdd`` row, on ``signoff/pending``.
   * - 24
     - With M4 twice M2 the two p-pair wells differ in outline, so well-edge and stress shifts no
       longer cancel and the well on y carries a different capacitance.
     - medium
     - M4 is drawn in two wells of M2's outline on either side of M2's well.
     - LVS and DRC in ``signoff run``.
   * - 25
     - The planned mirror fault and rodnic's model assume k = A = 1.
     - low
     - The fault ratio and rodnic's gain check take k and A as sized quantities.
     - Not built (``rodnic:mirror_fault``, ``rodnic:sizing``).
   * - 26
     - The margin against added capacitance holds only at the design current: 40 fF on each of y, g1
       and g2 stops the cell at tt with 50 uA and at ss_hot at 1.5 V, and at ff_hot it then takes
       9 cycles to start.
     - medium
     - None yet. The margin is to become a rodnic check over the decade and at the start-up supply.
     - ``make margin`` covers the design current only. Not built (``rodnic:sizing``).
   * - 27
     - At 1.5 V and ss_hot one of nine mismatch samples does not start and three need more than
       5 cycles.
     - medium
     - None yet. It shares the cause of row 23.
     - Not covered by a row of its own. ``startup_low_vdd`` stands on ``signoff/pending``.
   * - 28
     - Drain voltage moves the currents of the L = 0.15 um devices so much that the drawn A = 2 and
       k = 3 act as about 0.9 and 4, which puts the 25 % prediction rows at risk.
     - medium
     - rodnic's kit tables carry the drain voltage, so the prediction uses the acting ratios.
     - ``model_rate`` and ``model_idd`` rows, not measured until rodnic exists (``rodnic:sizing``).
   * - 29
     - The duty at ``out`` is 0.68 at ff_hot and 0.32 to 0.67 over mismatch at the top of the decade.
     - low
     - None. No row of the specification limits the duty, and osc prints it.
     - osc prints ``duty`` in every run.
   * - 30
     - The startup bench counts full cycles at ``out``, while the architecture counts cycles at X.
     - low
     - None. The count moved to ``out`` on purpose (row 15), so that a cell whose output stays at a
       rail fails.
     - startup bench tests in ``tests/test_benches.py``.
   * - 31
     - ff at 1.62 V and 125 C with low R and C: the extracted cell of 11005eb neither oscillates nor
       starts, while its schematic runs at 109.7 MHz. ss at 125 C with low R and C: the extracted cell
       stays at its DC operating point in osc.
     - high
     - The four crossing corners are corners of the configuration. The translinear pair and both Z
       mirrors are halved and C grows to 12 um (nic_osc on sky130, Loop gain at Y). The extracted cell
       runs at both, 83.9 MHz and 74.8 MHz, and holds 40 fF on y, g1 and g2 there at 5 and 15 uA.
     - every row at the added corners in ``signoff run``. ``make margin`` and ``make candidates``.
   * - 32
     - At ss_hot with low R and C the ramped start-up runs while osc, started from the DC operating
       point, rests, so a slowly rising supply leaves the cell silent.
     - high
     - The rest point is unstable at every corner and crossing at 1.62 V to 1.98 V but ss_cold,
       ss_cold_rlow and ff_cold_low, where the cell does not run at all (row 40).
     - osc at every corner in ``signoff run``. 1 us and 10 us ramps in ``make crossing`` (nic_osc on
       sky130, Crossing study).
   * - 33
     - startup_low_vdd fails at tt, ss_cold, ff_cold and ff_hot, and only the ss_cold rows had recorded
       attempts, none with a lower n density.
     - medium
     - Three drawn and extracted attempts, one with the pair at a tenth of the density, are recorded
       with their headroom tables. The cell now starts at ff_hot in 2 cycles. The row stays on
       ``signoff/pending`` as out of reach with pfet_01v8. The out_of_reach key belongs to the locked
       limits and is not set by the project.
     - ``make low_vdd`` and ``make attempts`` (nic_osc on sky130, Start-up at 1.5 V and Runs at
       ss_cold).
   * - 34
     - The extracted cell stops above 30 uA at ss_hot and above 25 uA at ss_hot_rlow, inside the 5 to 50
       uA decade. At 50 uA and ss_hot the bias source and sink are deep in triode (g1 at 1.570 V with
       vdd at 1.62 V, g2 at 0.076 V) and M4 has 64 mV across it. The sizing of 11005eb reached 30 uA at
       ss_hot_rlow on its schematic.
     - high
     - None found. No candidate of the repair runs at 50 uA at ss_hot, and repair_nz, which lowers the n
       Z diode density that the review proposed, stops at tt and 50 uA instead. rate_span stays on
       ``signoff/pending``.
     - ``iin_sweep`` in ``signoff run`` (rate_span). The 50 uA column of ``make margin``.
   * - 35
     - With every unit halved the n Z diode runs at four times the density of M2, so M4 leaves
       saturation at ss_hot and 1.5 V (-0.035 V against +0.026 V before), and the cell stops 6 cycles
       after the ramp at ss_hot and 1.5 V, where the sizing of 11005eb started in 1 cycle.
     - high
     - repair_nz (n Z mirror at 2, 6 and 2) starts there in 1 cycle but rests at tt and 50 uA, so it was
       not taken. startup_low_vdd stays on ``signoff/pending`` with the ss_hot run named.
     - ``startup_low_vdd`` in ``signoff run``. The M4 column of ``make headroom``. ``make candidates``.
   * - 36
     - The rate spread of 0.033 over 30 samples at tt comes from one seed. Seeds 2 and 3 give 0.044 and
       0.045 on the same extracted netlist.
     - medium
     - None yet. The Z mirrors and the pair ratio are to be sized from the kit mismatch slopes by
       rodnic. The pending row quotes the seed-1 figure and the spread of the other seeds.
     - ``rate_sigma`` (stretch) in ``signoff run``, seed 1. Not built for other seeds
       (``rodnic:rate_sigma``).
   * - 37
     - At tt and 1.8 V the bias source has 3 mV and the two saturation inequalities 1 mV and 2 mV of
       margin. Vsg(M2) >= Vgs(n diode) + Vdsat fails at every hot corner (-0.154 V at ss_hot, -0.268 V
       at ff_hot) and Vgs(M1) >= Vsg(p diode) + Vdsat at the cold corners (-0.045 V). The sizing of
       11005eb failed both by nearly the same amounts.
     - medium
     - None in this repair. A lower n Z diode density (repair_nz) was run and rejected (row 35). The
       inequalities are to become rodnic checks with recorded shortfalls.
     - ``make headroom`` (nic_osc on sky130, Headroom windows). rodnic shortfalls not built
       (``rodnic:sizing``).
   * - 38
     - The extracted cell holds about 40 fF added on each of g1 and g2 at the hot crossings (dead with
       60 fF at ff_hot_low and 80 fF at ss_hot_rlow), about twice the extracted wiring, and with 60 fF
       the rate at ff_hot_rhigh falls to 50.9 MHz.
     - medium
     - None for the repair. A later change to the pair or the bias must add no more than about 20 fF to
       g1 or g2.
     - ``make margin`` (nic_osc on sky130, Margin against parasitics).
   * - 39
     - The duty at ``out`` runs from 0.366 to 0.659 over 30 mismatch samples at ss_hot_rlow.
     - low
     - None. No row limits the duty. It is printed by osc and belongs in the datasheet.
     - osc prints ``duty`` in every run. Datasheet not built (``rodnic:datasheet``).
   * - 40
     - ff at 1.62 V and -40 C with low R and C, and ss at -40 C with low R and C, rest in osc and
       startup at every ramp. These crossings of the specification are not corners of the configuration.
     - high
     - None with pfet_01v8. They share the cause of the ss_cold rows, the p source-gate voltage at -40
       C. The low-threshold variant is the answer of the project. Listed on ``signoff/pending``.
     - ``make crossing`` (nic_osc on sky130, Crossing study).
   * - 41
     - Low-threshold variant. Both edges of the overlap of the Y and X windows are set by nfets, the
       top by Vgs(M1) with its body effect and the bottom by Vgs(n diode), so the overlap needs vdd
       above Vgs(M1) + Vgs(n diode) + 2 Vdsat, about 1.83 V at ss and -40 C by hand. The headroom
       table had the two windows but not their overlap.
     - high
     - The headroom bench now prints the overlap. It is closed by 0.095 V at ss_cold, ss_hot and
       ss_hot_rlow at 1.62 V and at every corner at 1.5 V. The review's fix, nfet_01v8_lvt for the
       n pair and the n Z mirror with M1's body on its source, changes the n devices of the
       architecture and is not taken in this repair. The rows it limits stay on ``signoff/pending``.
     - ``make headroom_lvt``, overlap column (nic_osc on sky130, Low-threshold variant);
       ``tests/test_headroom.py``.
   * - 42
     - Low-threshold variant. The M4 inequality, Vsg(M2) >= Vgs(n diode) + Vdsat, is negative at
       every corner (-0.24 V to -0.57 V by hand). At ss_cold and 1.62 V the rest point has 28 mV
       across M4 and its gds is 2.4 times its gm, the pair carries 4.3 uA of its 30 uA, and the bias
       source, the sink and M4 are out of saturation together. With nfet_01v8 the bias stack and the
       M4 inequality need about 1.91 V at ss and -40 C whatever the pfet is.
     - high
     - None in this repair, for the reason of row 41. With n lvt devices and the body tie the bound is
       about 1.56 V by hand, which meets 1.62 V but not 1.5 V. rodnic is to report the two inequalities
       at every corner as shortfalls.
     - ``make headroom_lvt``, M4 rule column; the review's operating point at ss, -40 C and 125 C, 1.62 V
       and 1.5 V. rodnic's shortfall file is not built (``rodnic:sizing``).
   * - 43
     - Low-threshold variant. In a two-node model of the rest point the Y side must be faster than X,
       about 1.6 ns at ss_cold, and the Y-side delays already take about 1.6 ns, most of it at nd3,
       where the p Z diode drives ten lvt units. Added capacitance of 40 fF on g1 or g2 uses up the rest.
     - medium
     - None yet. The margin table agrees: 40 fF at 15 uA at ss_cold, ss_hot_rlow and ff_hot_low, and
       10 fF at tt and ss_hot at 1.5 V. Restoring the pair current (row 42) comes first, then a p Z
       mirror of 1:3:1 units to halve the load on nd3.
     - ``make margin_lvt``; listed on ``signoff/pending`` (``rodnic:margin_lvt``).
   * - 44
     - Low-threshold variant. The rate sigma from the kit's mismatch slopes is about 4.2 % at ss_hot
       and 4.1 % at ff_hot against 3 %. The one-unit n Z diode dominates, with about 13 % mirror error
       against about 6 % for the p mirror.
     - medium
     - None yet. The review's sizing of four times the n Z mirror area (4:12:4 units) estimates
       2.6 % at ss_hot and also lowers Vgs(n diode) for rows 41 and 42. It waits for rodnic's mismatch
       sizing.
     - rate_sigma stretch row at tt in ``signoff run`` (0.0514); listed on ``signoff/pending``
       (``rodnic:lvt_rate_sigma``).
   * - 45
     - Low-threshold variant. At ss_cold and 1.5 V the input resistance at X at the rest point is
       +3.67 kOhm (-11.68 kOhm at 1.62 V), so the rest point is stable and no ramp starts the cell.
       ss_hot_rlow at 1.5 V is expected to be the same.
     - high
     - None in this repair. The lasting fix is the lower n stack of row 42. Raising ``ref`` so that the
       bias source gives way before M4 would start the cell at a lower rate and cost rate at ss_hot,
       where the rate row already misses.
     - startup_low_vdd in ``signoff run`` (void at ss_cold and ss_hot_rlow); the review's DC transfer
       function at ss, -40 C. Listed on ``signoff/pending``.
   * - 46
     - Low-threshold variant. The bias source is in triode at tt by 0.021 V and at ss_hot by 0.093 V,
       where M1 carries 5.6 uA of its 15 uA. This, more than the gate area of the lvt devices, sets the
       47.1 MHz at ss_hot, and more source units (attempt lvt_bias) cannot restore the current.
     - high
     - None in this repair, for the reason of row 41. rodnic's tt prediction is to use the source's
       own Vds.
     - rate in ``signoff run`` at ss_hot; ``make headroom_lvt``, source column. Listed on
       ``signoff/pending``.
   * - 47
     - rodnic. At ff_cold and 1.5 V the log gave M3 a Vds of 1.5 mV against a Vdsat of 37 mV and still a
       rest current of 4.5 uA, and at ss_cold a negative Vds, because the table was held at its first
       Vds point (0.05 V). An ngspice run of M3 gives 0.24 uA at 1.5 mV. gm R still passed there.
     - medium
     - Below the first fixed Vds the current now falls linearly to zero, and gm R is not credited
       where M3 or M4 is in triode at the rest point of ib / 3 (ss_cold on the default sky130 sizing).
     - ``kits.test`` current-triode and current-past; ``compare.test`` least-gm-r.
   * - 48
     - rodnic. gm R left out the output conductance of the Z outputs (47 uS at Y at tt, 21 kOhm against
       R_eff of 40 kOhm) and their extra current from drain-induced barrier lowering (1.48 times for p,
       1.30 for n). The review's hand value is about 9.5 at tt against the 19.7 logged, and the regime
       turns RC-limited at the bottom of the decade.
     - medium
     - gm R and the regime now use R_load = R_eff in parallel with the output conductance and k_eff from
       the output-to-diode current ratio, both from the fixed-Vds tables (gm R 9.8 at tt). The default
       sky130 sizing is then logged RC-limited at ib / 3 at tt, against the plan's bias-limited regime
       over the decade; no sizing change is made here.
     - ``compare.test`` r-load and gm-r; open on ``signoff/pending`` (``rodnic:regime``).
   * - 49
     - rodnic. The saturation rules leave out the Vds of the bias source and sink, and refuse sg13g2 at
       tt by 84 mV and 87 mV, where with Y at its window edge M3 and M4 would keep 46 mV and 36 mV.
     - medium
     - None in rodnic. The rules are the specification's and are kept strict. The sg13g2 cell is to be
       sized with its own ratios.
     - ``cli.test`` views-sg13g2 (sized with ``--best``); listed on ``signoff/pending``
       (``rodnic:sg13g2_shortfalls``).
   * - 50
     - rodnic. Corner rate estimates below the rate row (42.1 MHz at ff_hot) are not listed, the estimate
       rises at ss_hot as the window closes, and fT was held against 10 times that estimate, 0 GHz at
       ss_cold.
     - low
     - fT is now held against 10 times the larger of the estimate and the row's limit. The corner
       rates stay estimates in the log and are not checked, because the model holds at tt only
       (rodnic, Prediction).
     - ``compare.test`` ft-floor.
   * - 51
     - rodnic. At ``--vdd 1.5`` the start-up supply equals the nominal one and every tt check was listed
       twice, and the rate is solved from a closed window (overlap -0.12 V).
     - low
     - The start-up supply is evaluated once when it equals the corner's own. The closed window stops
       plain sizing at tt; with ``--best`` the prediction is written beside the headroom shortfall.
     - ``cli.test`` startup-nominal and inside-vdd-bottom.
   * - 52
     - rodnic. The first buffer inverter conducts at the z2 levels, 15 to 18 uA at ff, 125 C and 1.98 V,
       where rodnic counts only its switching current of under 1 uA, and its threshold (0.87 V at tt)
       sits below the middle of the z2 swing, which skews the duty cycle.
     - low
     - None yet. The idd row has room at every corner (201.4 uA worst); the crowbar current is left out
       of the tt prediction, where it is about 1.3 uA.
     - idd row in ``signoff run``; the osc bench's duty figure.
   * - 53
     - rodnic. Rest or oscillation is decided from the two turns of the DC characteristic alone. The
       sg13g2 default sizing (150 MHz, 210 fF) is predicted at 189.9 MHz and rests at X = 0.573 V with a
       slope of -5.16 kOhm, and so do sky130 150 MHz with 210 fF and 1 pF, sg13g2 120 MHz with 210 fF and
       every sg13g2 target of 200 and 300 MHz, the default sky130 sizing at tt and 1.55 V or 1.58 V, and
       the same sizing at 100 uA. A Nyquist count of 1 + jwC Zx at the rest point read 2 for six running
       cells and 0 for five resting ones; no C |R| threshold separates them.
     - high
     - Partly. rodnic now takes the cell to rest where the Routh array of det(s C - J) over x, y, g1,
       g2, nd3 and nd4 at the DC rest point shows a stable rest point. On the grid it finds sky130
       150 MHz with 1 pF and sg13g2 300 MHz with 450 fF and 1 pF at rest and no running cell, and the
       signed-off cell unstable at tt and stable at ss_cold, as simulated. It misses the other six
       resting targets and the default sky130 sizing at 100 uA, so the node capacitances or poles of
       the model are still short (the output Miller capacitance, Y's routing, M2's well).
     - ``dc.test`` stable-cell; ``size.test`` routh, linear and determinant cases; ``accuracy.test``,
       whose void targets are listed misses; ``signoff/pending`` (``rodnic:rest_check``).
   * - 54
     - rodnic. sky130 150 MHz with 1 pF is bistable: it rests from its operating point, and after a
       50 uA kick into X it holds a limit cycle at 120.65 MHz and 373.8 uA, where rodnic predicts
       165.2 MHz.
     - medium
     - The check of row 53 finds its rest point stable at 84.3 uA, so rodnic now sizes it at the fastest
       current with an unstable rest point, 77.6 uA, where the schematic runs at 108.6 MHz against
       148 MHz predicted, with the rate shortfall at tt listed.
     - ``accuracy-sky130_150mhz_1000ff``, a listed miss; the start-up bench on this sizing was not run.
   * - 55
     - rodnic. The predicted rate rises as the swing of X collapses and then drops to zero: the default
       sky130 sizing at tt reads 185.3 MHz at 1.53 V (swing 11 mV) and rests at 1.52 V, and sg13g2 75 MHz
       with 210 fF reads 163.9 MHz at ss_cold, where the cell rests.
     - high
     - Tried: the flip taken over the gate swings at the turns instead of half the supply. With the
       terms of row 59 removed it put the signed-off cell at 142 MHz against 87.40 MHz simulated, so it was
       not kept (rodnic, Prediction). Open with row 53.
     - None yet; ``signoff/pending`` (``rodnic:rest_check``).
   * - 56
     - rodnic. The rate error grows with C: +12 % to +28 % at 450 fF and +18 % to +37 % at 1 pF on sky130,
       +19 % to +39 % on sg13g2. X overshoots each turn (0.7546 V to 1.0011 V against turns at 0.7808 V and
       0.9727 V at 60 MHz with 1 pF), about 4 ns of a 9.4 ns half period pass beyond the turn, and the
       transitions of Y take 7.8 ns and 6.9 ns against a t_flip of 1.8 ns. Integrating C dV / |I| along the
       simulated branches gives less time than the linear branch, not more.
     - high
     - None in this change; a reduced transient of X, Y, g1 and g2 with the table currents is to replace
       the two-phase form. The integral along the branch was tried and dropped (6 of 11 sky130 schematic
       targets within 25 % against 7 of 10).
     - ``accuracy.test`` rows at 450 fF and 1 pF, listed misses where past 25 %; ``signoff/pending``
       (``rodnic:accuracy_misses``).
   * - 57
     - rodnic. On sg13g2 the flip slews g1 and g2 by half the supply, but they swing 0.29 V and 0.27 V on
       the 75 MHz, 210 fF target, where the model reads -15.5 % on rate.
     - medium
     - Not kept, with row 55.
     - ``accuracy-sg13g2_75mhz_210ff``, a listed miss.
   * - 58
     - rodnic. The Z mirror current holds M3 at its turn current while X settles, which carries 21.2 fC
       against the 79 fC that C x_swing needs on sg13g2 75 MHz with 210 fF; the p mirror draws 4.06 to
       5.69 times M3's current, not 2 + k; mb4 draws 8.56 uA along the cycle against 12.17 uA at the rest
       point. The p Z mirror reads 44.5 uA against 80.5 uA there (idd -28.9 %).
     - high
     - Tried: M3's charge on its branch held at C x_swing or more. With the model's short cycle it raised
       the cell's current to 127 uA against 107.53 uA, so it was not kept. Open with row 56.
     - ``accuracy.test`` current columns; ``signoff/pending`` (``rodnic:accuracy_misses``).
   * - 59
     - rodnic. C_x counts the source junction of M4 (15.4 fF on sky130), which M4's well on X shorts, the
       n-well of M4 to the substrate is missing, and the 0.2 fF/um wiring term stands in the schematic
       prediction, which has no wiring, and again under the layout's routing.
     - medium
     - None in this change. Removing them moves the default sky130 sizing from +1.7 % to about +19 %, so
       they compensate for the time of row 56 and stay until it is modelled; rodnic, Prediction says so.
     - ``compare.test`` rate-schematic; the accuracy study.
   * - 60
     - rodnic. The routing estimate is constant: c_route_x is 50 fF where the extractions give 47.6 fF,
       60.4 fF and 88.7 fF for 210 fF, 450 fF and 1 pF, the gates carry 17.9 fF to 28.4 fF, and Y's
       34 fF to 49 fF is left out. sg13g2 borrows the sky130 figures.
     - medium
     - None in this change. A routing term growing with the capacitor area would be read off the
       study's own extractions, which would then no longer test it.
     - ``accuracy.test`` extracted rows; ``signoff/pending`` (``rodnic:accuracy_extracted_sg13g2``).
   * - 61
     - rodnic. The rate sigma's 1 mV finite difference jumps where the turn crosses a fold of the
       characteristic: 0.177 for the variant's dict against 0.0514 from Monte Carlo, and 0.038 to 0.045
       for ib within 0.5 % on the default sizing.
     - medium
     - Central differences over threshold shifts of +-5 mV and bias changes of +-2 %: 0.044 for the
       variant's dict and 0.047 for the first cell's.
     - ``compare.test`` sigma-monte-carlo and sigma-monte-carlo-lvt.
   * - 62
     - rodnic. ``rodnic check --vdd 1.5`` on the default sky130 sizing stopped with a domain error,
       because the cell rests at tt and the sigma took a logarithm of a zero rate.
     - medium
     - Where the cell rests at tt or with a shift, the sigma is not taken and reads Inf; the rate of 0
       stands as a shortfall at tt.
     - ``cli.test`` check-rests.
   * - 63
     - accuracy harness. With ``--best`` rodnic exits 0 where tt falls short, so the table's note never
       shows the shortfalls at tt that 16 of 24 targets have.
     - low
     - None yet; each target's shortfall.txt lies in its folder under build/accuracy.
     - None.
   * - 64
     - rodnic. The bias units step from 4 to 5 between 77.5 MHz and 80 MHz, which raises ib by 6.6 % for
       3.2 % of rate.
     - low
     - None needed; the units are rounded from the bias current by design.
     - None.
   * - 65
     - rodnic. The log gave t_flip before c_g1 and c_g2, left out the layout's terms, and named two
       different rest currents alike (i_rest with M1 held at ib, i3_rest at the DC rest point).
     - low
     - c_g1 and c_g2 are logged before the rate terms, and t_settle_layout and t_flip_layout are logged.
       The two rest currents keep their names, with their formulas beside them.
     - ``compare.test`` section reads.
   * - 66
     - rodnic. The documentation's tables were stale against the new log (default targets, the cell's
       rate target, the placeholders of the prediction table).
     - low
     - Regenerated from the runs of this change.
     - ``compare.test``.
   * - 67
     - rodnic. ``rodnic size`` takes 15 s to 37 s against 0.99 s before, which adds up in ``make test``.
     - low
     - The walk now starts each solve from the neighbouring point, which made it 3.3 times faster; the
       solved points are not cached across the secant and sigma steps.
     - CI time of the clean-clone run.
   * - 68
     - rodnic. With Vds(source) and Vds(sink) taken at Y = vdd / 2, Vgs(M1) and Vsg(M2) drop out of the
       saturation rules, which then only ask that vdd / 2 lie in the X window. At ss_cold and 1.08 V a
       pair at 100 nA/um with the p Z diode at 1 uA/um passes such a rule by 7 mV and fails the plan's
       rule by 59 mV, so M3 leaves saturation at Y = 0.547 V while the source holds to 0.606 V, the
       latch of the sky130 quick run (hand calculation).
     - high
     - The rules credit each bias device with its Vdsat, the least Vds it has while saturated: Vgs(M1) +
       Vdsat(source) - Vsg(p Z diode) - Vdsat(M3) = x_high - y_high, and the same for M4 with the sink.
       M3 and M4 then stay saturated wherever the source and sink are, and the low-threshold variant
       still stopped on the M4 rule at tt. The M4 rule has since moved to the rest point (row 83).
     - ``compare.test`` headroom-bench (x_high - y_high of the headroom bench, and the M4 rule against the
       bench's Vsd(M4) - Vdsat, within 30 mV), ``cli.test`` lvt-m4-rest.
   * - 69
     - rodnic. At ss_cold and 1.0 V the Y window of an sg13g2 sizing at 100 nA/um opens by 38 mV while
       the sink keeps 12 mV at rest, so start-up at 1.0 V rests on the source and sink running in triode
       at a reduced current that rodnic never solves; in triode the source loads g1 and X follows Y with
       a gain of about 0.7 (estimate), which the gm R check overstates.
     - high
     - None yet. rodnic holds ib at every corner (Rest point and checks); the triode operating point at
       the start-up supply is not solved.
     - Not built: startup at 1.0 V waits for the sg13g2 cell (nic_osc_sg13g2:cell).
   * - 70
     - rodnic. On sg13g2 the flip time wants the pair near 3.4 uA/um at 150 MHz (estimate from 5.2 fF/um
       on g1) while the Y window at ss_cold closes above 0.93 uA/um, and the tt run of the default
       sizing shows g1 at the vdd rail and g2 at 12 mV in every cycle, with Y swinging 0.36 V to 0.89 V.
       The rate model, a relaxation between the turning points of the DC characteristic, does not
       describe that cycle.
     - high
     - None yet. The default sg13g2 sizing runs at tt (141.4 MHz against 198.5 MHz predicted for its
       schematic); the clipped cycle is not modelled and the density bound of the flip time is not
       logged.
     - Accuracy study, sg13g2 rows with the bodies on the gates (listed misses accuracy-sg13g2_gate_*).
   * - 71
     - rodnic. The default sg13g2 prediction of 150 MHz for the extracted cell is 1.32 times below its
       schematic prediction, so an extraction that slows the cell as the model assumes would run near
       107 MHz (estimate), outside the 25 % model_rate row.
     - high
     - None yet; the sg13g2 cell is not drawn, so its extracted rate is not measured.
     - Not built: the model rows of nic_osc_sg13g2 wait for the cell.
   * - 72
     - benches. The n-wells on g2 and nd3 on sg13g2, and every well on sky130, are added only by the
       accuracy harness, so a signed-off run would miss them; with the bodies on the sources on sky130,
       M4's well sits on X and M2's on Y, to the substrate, and no bench adds it. A fixed capacitance at
       tt also misses about 20 % of the n-well's variation over the swing of g2 (estimate).
     - high
     - None yet. The kits' LVS decks know no n-well device, so the junction stays a computed
       capacitance; the signed-off sky130 cells keep their wells as drawn and extracted.
     - Not built: a bench check that the schematic and extracted netlists carry the same wells (pending,
       rodnic:body_gate).
   * - 73
     - rodnic. mb2's gain of 1.45 to 1.5 ib on sg13g2 comes from its excess Vds, which moves by 0.24 V
       between the ss and ff supplies, while mb4 and mb1 are taken as ideal copies; 5 % of 32 uA of
       source-sink difference through R and the divider moves Y by 48 mV, more than the 38 mV overlap at
       1.0 V (estimate).
     - medium
     - mb2 is now solved at its own drain voltage and drives mb3's Vsg (Bias current); mb4 at its own
       Vsd is in the DC model. The sink at its own Vds and a longer bias L are not done.
     - ``size.test`` bias-chain (32.10 uA in ngspice against rodnic within 2 %).
   * - 74
     - rodnic. The topology search ranks only by the least voltage margin at tt, so it keeps a topology
       that meets tt and fails a corner while another would meet both, and the margin grows as density
       falls, towards the candidate with the most gate capacitance.
     - medium
     - None yet. The search runs at tt alone, to hold the time of ``rodnic size`` (Sizing).
     - ``size.test`` choose-standard, choose-greatest and choose-short test the rule as it stands.
   * - 75
     - rodnic. The tables stop at Vsb = -0.6 V and the junction current was judged at DC, while the
       extremes of the tt run (g2 at 12 mV, Y up to 0.89 V) could forward-bias a source junction past
       0.6 V during a flip, passing 1.5 % to 57 % of ib at the hot corners (extrapolation of 8.6 nA at
       0.351 V, estimate).
     - medium
     - None yet.
     - Not built: osc at ss_hot and ff_hot with the body currents measured waits for the sg13g2 cell.
   * - 76
     - layout. The p Z mirror's sources on vdd in an n-well held at nd3 keep its vertical pnp to the
       substrate on, and each isolated p-well forms a vertical npn with its sources and the buried layer
       on vdd, which the MOS models do not carry.
     - medium
     - None yet; the sg13g2 layout generator does not exist. Each such well needs a p+ ring on vss.
     - Not built: the ring check (rodnic:ring_check) and the sg13g2 cell.
   * - 77
     - rodnic. With the Z mirrors' wells on nd3 and nd4 the output drain junctions couple z2 and Y into
       the diode nodes; a 1.2 V edge on z2 moves nd3 by 36 to 72 mV (estimate).
     - medium
     - The Y couplings are in the stability check; z2 is not modelled.
     - None.
   * - 78
     - rodnic. The well estimate leaves out the dummies, a closed tap ring and the spacing between wells
       on different nets; for 8 units of 3 / 0.13 um the estimate gives 27 um2 and 36 fF of p-well
       against 47 um2 and 58 fF with dummies and a ring (estimate), about 0.6 ns more per flip at 21.6
       uA.
     - medium
     - None yet; the well outlines are to be compared with the drawn sg13g2 cell.
     - Not built: waits for the sg13g2 layout generator (rodnic:accuracy_extracted_sg13g2).
   * - 79
     - rodnic. Charging C over the swing of X each cycle, mirrored k times into Y, needs at least (1 +
       k) C dV f of supply current, above 300 uA at twice the default rate with 1 pF on both kits, and
       112 uA to 150 uA at half the rate with 1 pF on sg13g2 before the bias chain (estimate).
     - medium
     - None; the prediction's own current already exceeds 150 uA there and stops the sizing at tt
       without --best.
     - Accuracy study, the 1 pF targets.
   * - 80
     - rodnic. Where the gate nodes stay in their windows, the turning points are the window edges, so
       the swing of X is the overlap and the rate follows the supply through it (118 mV at 1.08 V
       against 38 mV at 1.0 V at ss_cold, estimate), and a 38 mV swing at X passes the start-up count
       whether or not out toggles.
     - medium
     - None yet.
     - Not built: nic_dc against rodnic's turning points (rodnic:nic_dc).
   * - 81
     - rodnic. The tables with the body on the gate were checked for Vgs at ss and -40 C at three
       densities only; gm/Id from the diagonal slope and the capacitances per unit width were not
       checked, nor the hot corners or other widths.
     - low
     - Partly: the diagonal is also checked at tt against the base table at Vsb = -Vgs.
     - ``kits.test`` gate-diodes (the plan's ngspice diodes within 3 mV) and gate-diagonal.
   * - 82
     - variant. At ss_cold and 1.5 V the cell starts in 1 cycle with nothing added, in 2 and 4 cycles
       with 10 and 20 fF on each of y, g1 and g2, and rests with 30 and 40 fF. With nothing added it
       rests at 1.48 V. At the rest point the bias stack is Vsd(mb4) 0.080 + Vgs(M1) 0.728 + Vsg(M2)
       0.625 + Vds(mb1) 0.066 = 1.50 V, with the source giving 6.9 of its 15.2 uA, and the output stack
       Vsg(mzp0) 0.580 + Vds(M3) 0.226 + Vsd(M4) 0.044 + Vgs(mzn0) 0.651 = 1.50 V puts M4 in triode.
     - high
     - None in this change. The candidates that keep the rate row differ only in the design current, and
       the one at 12.0 uA that holds 40 fF there misses the rate at ss_hot (49.6 MHz). About 50 mV has
       to come back in the output stack (row 83).
     - ``make margin_lvt`` (start-up at 1.5 V with 0 to 80 fF), ``make lvt_candidates``;
       ``rodnic:margin_lvt`` on ``signoff/pending``.
   * - 83
     - rodnic. The M4 rule with Vds(sink) = vdd/2 - Vsg(M2) reduces to vdd/2 - Vgs(n Z diode) - Vdsat(M4),
       so it places Y at vdd/2. Y rests 50 to 60 mV lower at ss_cold, where the source leaves
       saturation before the sink and the surplus of the sink is drawn through R from ref. The rule
       logs +55.6 and +10.5 mV at ss_cold at 1.62 V and 1.5 V against +2.2 and -41.8 mV simulated, and
       -20.8 mV at ss_hot and 1.5 V, where the cell has -10.3 mV and starts with 40 fF.
     - high
     - None yet. M4 is to be judged at the solved rest point, X(rest) - Vgs(n Z diode), with the source
       at its own Vsd and the divider's source resistance counted.
     - ``compare.test`` headroom-bench holds the rule to the bench at tt; ``rodnic:m4_rest`` on
       ``signoff/pending``.
   * - 84
     - variant. With seed 1226 one sample of 30 at ss_cold and 1.62 V rests (12260003: X 23.5 mV above
       Y, M4 at Vsd 45 mV against a Vdsat of 105 mV), and at ss_cold and 1.5 V 15 of 30 rest. Seed 1
       starts every sample within 2 cycles. The rate sigma/mean is 7.1 % at ss_cold, and at ss_hot
       the samples run 51.3 to 61.3 MHz (mean 55.9 MHz, mean less 3 sigma 49.0 MHz).
     - high
     - None in this change. The M4 margin must cover about 25 mV of mismatch offset on top of the error
       of row 83.
     - ``startup_mc_corners`` (signoff's own seeds, 30 samples at ss_cold, ss_hot, ff_cold and ff_hot);
       the seed-1226 draw is not in CI and stands as ``rodnic:lvt_mismatch_cold`` on ``signoff/pending``.
   * - 85
     - variant. One pfet_01v8_lvt unit at ff and 125 C leaks 1.79 uA at 1.0 V and 3.04 uA at 1.98 V
       (3.6 and 6.0 nA at tt), and a p Z output unit carries 5.7 uA at Vsg 71 mV, so the six units into
       Y keep at least 34 uA while M3 is off. idd is 140 uA at 5 uA input (82 uA at tt) and a stalled
       cell at ff_hot would draw 495 uA.
     - low
     - None. ff_hot runs at 94.5 MHz and 231 uA and ff_hot_low at 89.3 MHz and 177 uA. L = 0.5 um on
       the p Z mirror would lower the floor if the idd margin has to grow.
     - idd and ``idd_mc_hot`` at ff_hot.
   * - 86
     - variant. At 3 iin and at 50 uA, ss_cold and ss_hot_rlow never reach full swing, and at 40 uA
       ss_cold swings 1.42 V with a duty of 0.22, so the rate ratio has no value there.
     - medium
     - None in this change; the bias stack has no room at the top of the decade at ss and 1.62 V.
     - ``rate_span`` (stretch), ``rodnic:lvt_rate_span`` on ``signoff/pending``.
   * - 87
     - variant. With 40 fF on each of y, g1 and g2 the cell runs at 47.8 MHz at ss_hot, under the rate
       row, while the margin table counts 40 fF as held, because it judges oscillation.
     - medium
     - None. The margin aim is oscillation against added parasitics, and the rate row is judged on the
       extracted netlist. The rate with 40 fF is given in the variant's margin section.
     - ``make margin_lvt``.
   * - 88
     - rodnic. At ff_hot and 1.98 V the DC model finds no two turning points and takes the cell to rest
       (0 MHz, 293.9 uA), but shortfall.txt did not list the corner. The cell runs there at 94.5 MHz.
     - low
     - A corner that the model takes to rest is now a shortfall of its own (row ``rest``).
     - ``size.test`` rest-corner.
   * - 89
     - nic_dc. The named cell's slope through zero current at tt is -15.3 kOhm on the extracted layout,
       where -k R_eff gives -120 kOhm (k = 3, R_eff = 40 kOhm). Two operating points at +-0.5 uA on the
       typed netlist show why: Y moves 21.8 mV and X 15.2 mV per uA, and Y is loaded by the Z outputs
       (93 uS), by the bias source through M1 (33 uS, mb4 at Vsd 86 mV, in triode) and by R (25 uS), so
       R' = 6.4 kOhm, k_eff R' = 22 kOhm and 1/G = 6.6 kOhm give -15.2 kOhm by hand. R sets the slope only
       as one load in four.
     - medium
     - None in this change. The slope is not R's, so the rate follows the Z mirrors' length and the
       bias source's headroom as much as R.
     - ``make nic_dc_tt`` (slope against two operating points, turning point against a slow ramp);
       ``rodnic:nic_dc`` on ``signoff/pending``.
   * - 90
     - Bias stack: the extracted cell rested at tt, -40 C, at slow corners and at 50 uA, Vgs(M1) with
       body effect filling the supply.
     - high
     - Isolated n pair, p loop at half density. Some points stay open.
     - Crossing corners; ``signoff/pending``.
   * - 91
     - Bias stack at ff, 1.62 V, -40 C: the sink sits at 62 mV, in triode. With low R and C the
       extracted cell rests, with high R and C it runs 49.7 MHz.
     - high
     - None found in ten drawn attempts; both points listed.
     - rate_ff_cold_low, startup_ff_cold_low; ``signoff/pending``.
   * - 92
     - rodnic's schematic rate for the named cell, 67.23 MHz, is 26.7 % under its simulated schematic
       (91.75 MHz at tt).
     - medium
     - None; the cell is not changed for the model.
     - ``model.test``; ``rodnic:model_schematic``.
