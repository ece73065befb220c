nic_osc on sky130
=================

``nic_osc`` is a current-controlled relaxation oscillator built around a negative impedance converter.
The converter is the modified Fabre-Normand translinear conveyor of CMOS Implementation of Low-power
Oscillators Based on the Modified Fabre-Normand Current Conveyor (section 2), with simple Z mirrors. The
translinear cell holds the n pair M1 (diode, source at Y) and M3 (source at X) on gate node g1, and the p
pair M2 (diode, source at Y) and M4 (source at X) on gate node g2. A pfet source feeds g1 and an nfet
sink drains g2, both mirrored from the ``iin`` diode, so X follows Y. The drain currents of M3 and M4 are
copied to Y by a simple pfet and a simple nfet mirror, and R runs from Y to the reference node ``ref``.
X therefore sees a negative resistance, and with the grounded timing capacitor C it relaxes between the
two turning points of its characteristic. A second output of both Z mirrors drives its own node
``z2``, which feeds the two-inverter buffer at ``out``.

The schematic is ``schematic/sky130/nic_osc.sch`` (hand-drawn), netlisted by xschem in ``make netlist``.
The layout is drawn by ``layout/nic_osc.tcl`` with the sky130 adapter ``layout/sky130.tcl`` from the
sizing dict ``layout/sky130/sizing.tcl``, which holds every size below.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - vdd
     - supply
     - 1.8 V nominal, 1.62 V to 1.98 V at the corners, start-up down to 1.5 V
   * - vss
     - ground
     - ground and substrate
   * - iin
     - input
     - control current into the bias diode, 15 uA nominal, 5 uA to 50 uA over the decade
   * - x
     - analog
     - timing node, top plate of C
   * - out
     - output
     - full-swing rate output, specified into 10 fF

Devices
-------

Every transistor is a unit of its group's W/L, repeated as separate instances (nf = 1, no
multiplier). Groups with dummies have two at the row ends, with drain, gate and source on the dummy net
and the body on the group's well or on vss.

.. list-table::
   :header-rows: 1

   * - group
     - device
     - unit W/L (um)
     - units
     - connection
     - body
   * - bias_n
     - nfet_01v8
     - 4 / 0.5
     - mb0 4, mb1 4, mb2 4
     - iin diode, g2 sink, feed of the p bias diode
     - vss
   * - bias_p
     - pfet_01v8
     - 8 / 0.5
     - mb3 4, mb4 4
     - p bias diode, g1 source
     - well on vdd
   * - pair_n
     - nfet_01v8
     - 5 / 0.15
     - m1 2, m3 4
     - translinear n pair
     - vss
   * - pair_p2
     - pfet_01v8
     - 5 / 0.15
     - m2 4
     - translinear p diode
     - own well on y
   * - pair_p4a, pair_p4b
     - pfet_01v8
     - 5 / 0.15
     - m4 4 in each
     - translinear p output, in two wells of M2's size on either side of M2's well
     - own wells on x
   * - zmirror_p
     - pfet_01v8
     - 5 / 0.15
     - mzp0 4, mzp1 12, mzp2 4
     - diode on M3's drain, outputs to y and z2
     - well on vdd
   * - zmirror_n
     - nfet_01v8
     - 5 / 0.15
     - mzn0 2, mzn1 6, mzn2 2
     - diode on M4's drain, outputs to y and z2
     - vss
   * - inverter_p, inverter_n
     - pfet_01v8, nfet_01v8
     - 1 / 0.15, 0.5 / 0.15
     - mi1p 1, mi1n 1
     - first inverter, z2 to ob
     - vdd, vss
   * - buffer_p, buffer_n
     - pfet_01v8, nfet_01v8
     - 2 / 0.15, 1 / 0.15
     - mi2p 1, mi2n 1
     - second inverter, ob to out
     - vdd, vss
   * - R, reference
     - res_high_po
     - 0.35 / 9.1
     - r 2, rtop 4, rbot 4
     - y to ref, vdd to ref, ref to vss
     - vss
   * - C
     - cap_mim_m3_1
     - 11 / 11
     - 1
     - top plate x, bottom vss
     - none

Sizing
------

The sizes follow from the equations below, worked with the kit's models in ngspice. The rate itself
is not predicted here. rodnic's prediction is a later part of the project, so the rate and current
figures are the simulated ones of the results section.

Timing capacitor
   The kit models the MIM capacitance as C = Ca (W + dW)(L + dW), with Ca = 1.78 fF/um^2 and dW = 0.055 um
   at the low capacitance corner, 2.00 fF/um^2 and 0.15 um typical, and 2.23 fF/um^2 and 0.245 um at the
   high corner. C must hold 1.05 x 200 fF = 210 fF at the low corner. An 11 um square gives 217.5 fF
   there, 248.6 fF typical and 282.0 fF at the high corner.

Bias
   The iin diode mb0 and the two bias paths are 1:1 mirrors of equal units, so the translinear bias
   is Ib = iin = 15 uA. L = 0.5 um keeps the mirror error at the different drain voltages of mb0, mb1
   and mb4 small. W = 16 um per nfet device (4 units of 4 um) keeps the nfets near 3 uA/um at the
   top of the decade (50 uA). Wider bias devices were tried and stopped the cell, because their
   drains load g1 and g2.

Translinear cell
   M3 is twice M1 (4 against 2 units of 5/0.15) and M4 twice M2 (8 against 4 units), with the p
   devices twice as wide as the n devices for the lower hole mobility. With X at Y the loop
   Vgs(M1) + Vsg(M2) = Vgs(M3) + Vsg(M4) would give I3 = I4 = 2 Ib at equal drain voltages. The drains
   of M3 and M4 sit one Z diode from the rails, far below the Vds of the diodes M1 and M2, so
   drain-induced barrier lowering at L = 0.15 um takes about half of that current. M1 carries
   6.43 uA per unit at tt (headroom table run), 12.9 uA of the 15 uA bias.

Loop gain at Y
   During a jump g1 and g2 are held by their own capacitance, so Y is loaded by the sources of the
   diodes M1 and M2, 1/(gm1 + gm2), and much less by R. The gain from Y through M3 and M4, the Z
   mirrors and back into Y is then about k A gm3 / gm1 per half, with A the width ratio of M3 to M1
   (and M4 to M2) and k the gain of the Z mirrors into Y. The first sizing had A = k = 1, and with the
   current lost to drain-induced barrier lowering that gain sat near 1. Its schematic ran at
   79 MHz at tt, but its extracted layout rested at X = 0.914 V, because extraction adds about 40 fF
   on y and 25 fF on each of g1 and g2. On that schematic 40 fF added on g1 alone stopped the cell,
   and 40 fF on y alone left it barely running. With A = k = 2 the extracted cell ran at every corner
   but ss_cold, but it stopped at the top of the input decade, in one of its layouts one Monte Carlo
   sample in 30 at tt rested, and in another some samples started only after 8 to 11 cycles. The
   cell therefore uses A = 2 and k = 3 (mzp1 12 units on a 4-unit diode, mzn1 6 units on a 2-unit
   diode), while the z2 outputs stay at 1:1. The layout keeps y, g1, g2, nd3 and nd4 short and away
   from other tracks (56 fF on y and 27 fF on each of g1 and g2).
   With 40 fF added on each of y, g1 and g2 the extracted cell still runs at tt (60.0 MHz), ss_hot
   (55.5 MHz) and ff_hot (106.6 MHz), and with 80 fF it stops at ss_hot and ff_hot (``make margin``,
   run of 2026-12-24 on the layout of commit 64e82fd).

Rate
   The cell is bias-limited. The rate follows iin (rate_span in the results) while R changes it
   little: on the first sizing, whose X swung 0.24 V at tt, R four times larger lowered the rate by
   7 %. The benches size their first window from rate_pred = 70 MHz, close to the tt figure of
   the extracted layout, until rodnic predicts the rate.

Saturation inequalities
   M3 stays saturated while Vgs(M1) >= Vsg(p diode) + Vdsat(M3), and M4 while Vsg(M2) >= Vgs(n diode)
   + Vdsat(M4). Both margins are in the headroom table. At tt the first is 11 mV and the second 0 mV,
   so M4 stays saturated there only through the Vds of the bias sink.

Resistor and reference
   R = 2 units of 10 kOhm from y to ``ref``. ``ref`` is the tap of two 4-unit strings (40 kOhm each)
   from vdd to vss, so it sits at vdd/2 with a Thevenin resistance of 20 kOhm, and the NIC sees
   R_eff = 40 kOhm at tt. The divider draws vdd / 80 kOhm = 22.5 uA at tt.

Negative resistance
   The Z mirrors return k = 3 times the current of X into Y, so X sees about -k R_eff = -120 kOhm
   where the DC loop gain k G R_eff exceeds 1. G = 4 gm(M3 unit) + 8 gm(M4 unit) is the
   transconductance from X to the current of the n and p halves. From the rest points of the headroom
   table (tt, 1.8 V, 15 uA) G = 4 x 65.5 + 8 x 22.1 = 439 uS and k G R_eff = 53. At the bottom of the
   decade (5 uA) at ss_hot G = 4 x 28.6 + 8 x 10.3 = 197 uS and k G R_eff = 24 with R_eff at its tt
   value. At ss_cold (1.62 V, 15 uA) G = 4 x 4.5 + 8 x 1.5 = 30 uS and k G R_eff = 3.6, but there M3
   is in triode and the bias source and sink are out of saturation, and the cell does not run.

Buffer
   z2 swings about 0.5 V to 1.3 V at tt and rests near mid-supply before start, where the first
   inverter conducts from vdd to vss. The first inverter (1/0.15 over 0.5/0.15) is therefore half the
   size of the second, which cut the ff_hot supply current by 21 uA. A longer channel there was tried
   and distorted the duty cycle at ``out``. The second inverter (2/0.15 over 1/0.15) drives the 10 fF
   load.

Layout
------

``layout/nic_osc.tcl`` draws the cell in three rows of blocks on either side of a routing channel.
Each block holds the units of one group, interdigitated in common-centroid order with a dummy at each
end and neighbours facing drain to drain. Every p group sits in its own n-well with an n-contact ring,
and every n group has a p-contact ring. M2's well on y lies between the two wells of M4 on x, all
three of one outline, so the pair is mirror-symmetric. A double n and p ring surrounds the core, and
the MIM capacitor sits beside it with its top plate on x. The nets y, g1, g2, nd3 and nd4 take the
tracks next to their blocks with an empty track on either side, which keeps their extracted
capacitance at 56 fF on y and 27 fF on each of g1 and g2. Every port is labelled on metal in the top
cell.

Headroom windows
----------------

The bias branch needs Y between Vsg(M2) + Vdsat(sink) and vdd - Vgs(M1) - Vdsat(source), and the output
branch needs X between Vgs(n diode) + Vdsat(M4) and vdd - Vsg(p diode) - Vdsat(M3). The table gives both
windows at the rest point, with every body effect as drawn, at each corner of the specification and at
the start-up supply of 1.5 V. The margins are Vds - Vdsat of the bias source, the bias sink, M3 and M4,
and the two saturation inequalities; a negative figure is a device out of saturation. Made by
``make headroom`` (``benches/headroom.py`` on the netlist typed from the sizing dict), run of 2026-12-24 on
the sizing of commit 64e82fd.

All voltages are in volts, at the design input current of 15 uA.

=======  =======  =====  =====  ==============  ==============  =======  =======  ======  ======  ======  ======
corner   vdd (V)  Y      X      Y window        X window        M3 rule  M4 rule  source  sink    M3      M4
=======  =======  =====  =====  ==============  ==============  =======  =======  ======  ======  ======  ======
tt       1.80     0.932  0.925  0.775 to 0.950  0.704 to 1.054  +0.011   +0.000   +0.018  +0.157  +0.129  +0.222
tt       1.50     0.735  0.730  0.756 to 0.688  0.668 to 0.792  +0.013   +0.017   -0.047  -0.021  +0.062  +0.062
ss_cold  1.62     0.831  0.818  0.884 to 0.760  0.654 to 0.791  -0.049   +0.173   -0.071  -0.053  -0.027  +0.164
ss_cold  1.50     0.761  0.754  0.817 to 0.685  0.613 to 0.729  -0.035   +0.148   -0.076  -0.056  -0.025  +0.141
ss_hot   1.62     0.837  0.821  0.660 to 0.780  0.719 to 0.982  +0.089   -0.154   -0.057  +0.176  +0.161  +0.103
ss_hot   1.50     0.747  0.732  0.658 to 0.680  0.705 to 0.877  +0.084   -0.143   -0.067  +0.089  +0.145  +0.026
ff_cold  1.98     1.047  1.039  0.823 to 1.157  0.676 to 1.195  -0.040   +0.093   +0.110  +0.224  +0.156  +0.363
ff_cold  1.50     0.757  0.753  0.788 to 0.719  0.625 to 0.776  -0.017   +0.109   -0.038  -0.031  +0.023  +0.128
ff_hot   1.98     1.162  1.135  0.512 to 1.204  0.690 to 1.439  +0.125   -0.270   +0.042  +0.650  +0.304  +0.446
ff_hot   1.50     0.830  0.803  0.507 to 0.777  0.641 to 1.009  +0.124   -0.225   -0.054  +0.323  +0.205  +0.162
=======  =======  =====  =====  ==============  ==============  =======  =======  ======  ======  ======  ======

The Y window is open at tt 1.8 V, at ss_hot at both supplies, at ff_cold 1.98 V and at ff_hot at both
supplies. It is closed at tt 1.5 V, at ss_cold at both supplies and at ff_cold 1.5 V. At ss_cold the p
source-gate voltages at -40 C push the lower Y edge 0.12 V above the upper one at 1.62 V. The bias
source and sink leave saturation, M1 carries 1.13 uA per unit and M3 falls into triode, which is the
latch of the architecture's quick runs. At ss_hot and ff_hot Y rests above its window, so the bias
source is out of saturation, and the M4 inequality is negative, so M4 stays saturated only through the
Vds of the bias sink. At 1.5 V the bias source is out of saturation at every corner. The cell still
starts there at ss_hot and rests at the other four corners (``startup_low_vdd`` in the results).

Runs at ss_cold
---------------

The schematic was run at ss_cold before the layout, the osc bench at 1.62 V and the startup bench at
1.5 V, with ``make ss_cold`` (schematic netlist) and ``make attempts`` (netlists typed from the sizing
dict with one stated change each by ``schematic/sky130/attempts/netlist.tcl``). The typed baseline
gives the same figures as the schematic. The runs below are of 2026-12-24 with the sizing of
commit 64e82fd. A void run names the level where ``out`` stayed and the supply current at the end of
its window, which ran to 16 first windows.

.. list-table::
   :header-rows: 1

   * - run
     - change
     - osc, ss_cold, 1.62 V
     - startup, ss_cold, 1.5 V
   * - schematic and baseline
     - none
     - void, out at 0.000 V, 56.6 uA
     - void, out at 0.000 V, 49.0 uA
   * - attempt 1 (isolated)
     - n pair in isolated p-wells, each body on its own source
     - void, out at 0.000 V, 60.6 uA
     - void, out at 0.000 V, 50.9 uA
   * - attempt 2 (reference)
     - ``ref`` moved to 4/9 of vdd (rtop 5 units), where the windows overlap at ss_cold
     - void, out at 0.000 V, 58.9 uA
     - void, out at 0.000 V, 49.5 uA
   * - attempt 3 (density)
     - attempt 2 with the p pair and the p Z mirror units doubled (half the p density)
     - void, out at 0.018 V, 65.8 uA
     - void, out at 0.003 V, 52.0 uA
   * - further run (lvt)
     - attempt 1 with every pfet changed to pfet_01v8_lvt, L at least 0.35 um
     - 60.2 MHz, 91.8 uA, duty 0.39
     - 1 cycle

No attempt with the named devices changes the verdict, and each costs area or a deep n-well, so the
cell keeps the baseline and the ss_cold rows stay on ``signoff/pending`` with no figure. The
low-threshold run meets both rows at ss_cold. Its variant is built as a rival in a later issue.

Sign-off results
----------------

The figures below are from ``signoff run signoff/nic_osc_sky130.toml`` on a clean clone of commit
64e82fd (2026-12-24), on the extracted layout. Its verdict was SIGNOFF OPEN: DRC, LVS, extraction and
both layout faults pass, and every row that misses stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst figure
     - at
     - verdict
   * - rate
     - at least 50 MHz
     - void (no oscillation); 57.5 MHz least of the other corners
     - ss_cold; ss_hot
     - pending
   * - idd
     - at most 300 uA
     - void; 259.8 uA greatest of the other corners
     - ss_cold; ff_hot
     - pending
   * - timing_cap
     - at least 200 fF
     - 217.5 fF
     - ff_cold, ff_hot
     - met
   * - startup
     - at most 20 cycles
     - void; 2 cycles greatest of the other corners
     - ss_cold; ff_hot
     - pending
   * - startup_mc
     - at most 20 cycles, 30 samples
     - 2 cycles
     - tt
     - met
   * - startup_low_vdd
     - at most 20 cycles at 1.5 V
     - void at tt, ss_cold, ff_cold and ff_hot; 1 cycle at ss_hot
     - 1.5 V
     - pending
   * - area
     - at most 10000 um^2
     - 5248.1 um^2
     - layout
     - met
   * - model_rate, model_idd
     - at most 25 %
     - not measured, no prediction yet
     - tt
     - pending
   * - rate_span (stretch)
     - at least 3
     - void at ss_cold and ss_hot (the cell stops at 10 iin/3 at ss_hot); 4.75 least of the others
     - ss_cold, ss_hot; ff_cold
     - pending
   * - rate_sigma (stretch)
     - at most 0.03
     - 0.0403
     - tt, 30 samples
     - pending
   * - startup_mc_hot (project, stretch)
     - at most 20 cycles, 30 samples
     - 3 cycles
     - ff_hot
     - met
   * - idd_mc_hot (project, stretch)
     - at most 300 uA, 30 samples
     - 279.0 uA
     - ff_hot
     - met

The other corners give rate 68.8 MHz and idd 130.5 uA at tt, 86.9 MHz and 161.3 uA at ff_cold and
98.5 MHz at ff_hot, and rate_span 6.35 at tt and 4.99 at ff_hot.

Run times
---------

One run on one core, timed with ``/usr/bin/time`` on the run folders of that sign-off run, against
the budget of 10 s for osc and 15 s for startup:

.. list-table::
   :header-rows: 1

   * - bench
     - tt with mismatch (sample 1)
     - ff_hot
     - ff_cold
   * - osc
     - 2.2 s
     - 2.8 s
     - 2.2 s
   * - startup
     - 2.4 s
     - 4.0 s
     - 2.8 s

The whole sign-off run took 1 min 56 s on this machine with 8 cores. ``.ci/run`` on a clean clone
of commit 8714c91 with an empty HOME, held to 2 cores, took 6 min 35 s, against 60 minutes for CI.
