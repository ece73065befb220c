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
two turning points of its characteristic. A second output of both Z mirrors drives its own node ``z2``, which feeds
the two-inverter buffer at ``out``.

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
     - control current into the bias diode, 14 uA nominal, 4.67 uA to 46.7 uA over the decade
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
   * - pair_p4
     - pfet_01v8
     - 5 / 0.15
     - m4 8
     - translinear p output
     - own well on x
   * - zmirror_p
     - pfet_01v8
     - 5 / 0.15
     - mzp0 4, mzp1 8, mzp2 4
     - diode on M3's drain, outputs to y and z2
     - well on vdd
   * - zmirror_n
     - nfet_01v8
     - 5 / 0.15
     - mzn0 2, mzn1 4, mzn2 2
     - diode on M4's drain, outputs to y and z2
     - vss
   * - buffer
     - pfet_01v8, nfet_01v8
     - 2 / 0.15, 1 / 0.15
     - one each per inverter
     - z2 to ob to out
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
   is Ib = iin = 14 uA. L = 0.5 um keeps the mirror error at the different drain voltages of mb0, mb1
   and mb4 small. W = 16 um per nfet device (4 units of 4 um) keeps the nfets below 3 uA/um at the
   top of the decade (46.7 uA).

Translinear cell
   M3 is twice M1 (4 against 2 units of 5/0.15) and M4 twice M2 (8 against 4 units), with the p
   devices twice as wide as the n devices for the lower hole mobility. With X at Y the loop
   Vgs(M1) + Vsg(M2) = Vgs(M3) + Vsg(M4) would give I3 = I4 = 2 Ib at equal drain voltages. The drains
   of M3 and M4 sit one Z diode from the rails, far below the Vds of the diodes M1 and M2, so
   drain-induced barrier lowering at L = 0.15 um takes about half of that current. M1 carries
   6.07 uA per unit at tt (headroom table run), 12.1 uA of the 14 uA bias.

Loop gain at Y
   During a jump g1 and g2 are held by their own capacitance, so Y is loaded by the sources of the
   diodes M1 and M2, 1/(gm1 + gm2), and much less by R. The gain from Y through M3 and M4, the Z
   mirrors and back into Y is then about k A gm3 / gm1 per half, with A the width ratio of M3 to M1
   (and M4 to M2) and k the gain of the Z mirrors into Y. The first sizing had A = k = 1, and with the
   current lost to drain-induced barrier lowering that gain sat near 1. Its schematic ran at
   79 MHz at tt, but the extracted layout rested at X = 0.914 V, because extraction adds about 40 fF
   on y and 25 fF on each of g1 and g2. On that schematic 40 fF added on y alone, or on g1 alone,
   stopped the cell. The cell therefore uses A = 2 and k = 2 (mzp1 8 units on a 4-unit diode, mzn1
   4 units on a 2-unit diode), while the z2 outputs stay at 1:1. On the extracted layout at tt,
   20 fF added on each of y, g1 and g2 still leaves it running at 63.4 MHz and 40 fF stops it
   (``make margin``, run of 2026-12-24 on the layout of commit 9ea427f).

Rate
   The cell is bias-limited. X swings about 0.28 V, and the rate follows iin (rate_span in the
   results) while R changes it little: on the first sizing, R four times larger lowered the rate at tt
   by 10 %. The benches size their first window from rate_pred = 70 MHz, the tt figure of the
   extracted layout, until rodnic predicts the rate.

Saturation inequalities
   M3 stays saturated while Vgs(M1) >= Vsg(p diode) + Vdsat(M3), and M4 while Vsg(M2) >= Vgs(n diode)
   + Vdsat(M4). Both margins are in the headroom table. At tt the first is 12 mV and the second -1 mV,
   so M4 stays saturated only through the Vds of the bias sink there.

Resistor and reference
   R = 2 units of 10 kOhm from y to ``ref``. ``ref`` is the tap of two 4-unit strings (40 kOhm each)
   from vdd to vss, so it sits at vdd/2 with a Thevenin resistance of 20 kOhm, and the NIC sees
   R_eff = 40 kOhm at tt. The divider draws vdd / 80 kOhm = 22.5 uA at tt.

Negative resistance
   The Z mirrors return k = 2 times the current of X into Y, so X sees about -k R_eff = -80 kOhm
   where the DC loop gain k G R_eff exceeds 1. G = 4 gm(M3 unit) + 8 gm(M4 unit) is the
   transconductance from X to the current of the n and p halves. From the rest points of the headroom
   table (tt, 1.8 V, 14 uA) G = 4 x 62.3 + 8 x 20.9 = 416 uS and k G R_eff = 33. At the bottom of the
   decade (4.67 uA) at ss_hot G = 4 x 27.4 + 8 x 9.9 = 189 uS and k G R_eff = 15 with R_eff at its
   tt value. At ss_cold (1.62 V, 14 uA) G = 4 x 4.5 + 8 x 1.5 = 30 uS and k G R_eff = 2.4, but there
   M3 is in triode and the bias source and sink are out of saturation, and the cell does not run.

Buffer
   The first inverter (2/0.15 over 1/0.15) loads z2 with about 5 fF and switches near vdd/2, inside the
   swing of z2. The second has the same size and drives the 10 fF load.

Headroom windows
----------------

The bias branch needs Y between Vsg(M2) + Vdsat(sink) and vdd - Vgs(M1) - Vdsat(source), and the output
branch needs X between Vgs(n diode) + Vdsat(M4) and vdd - Vsg(p diode) - Vdsat(M3). The table gives both
windows at the rest point, with every body effect as drawn, at each corner of the specification and at
the start-up supply of 1.5 V. The margins are Vds - Vdsat of the bias source, the bias sink, M3 and M4,
and the two saturation inequalities; a negative figure is a device out of saturation. Made by
``make headroom`` (``benches/headroom.py`` on the netlist typed from the sizing dict), run of 2026-12-24 at
commit 9ea427f.

All voltages are in volts, at the design input current of 14 uA.

=======  =======  =====  =====  ==============  ==============  =======  =======  ======  ======  ======  ======
corner   vdd (V)  Y      X      Y window        X window        M3 rule  M4 rule  source  sink    M3      M4
=======  =======  =====  =====  ==============  ==============  =======  =======  ======  ======  ======  ======
tt       1.80     0.928  0.922  0.769 to 0.955  0.700 to 1.057  +0.012   -0.001   +0.027  +0.159  +0.135  +0.222
tt       1.50     0.733  0.729  0.751 to 0.691  0.666 to 0.794  +0.014   +0.016   -0.042  -0.018  +0.065  +0.063
ss_cold  1.62     0.832  0.818  0.883 to 0.763  0.654 to 0.791  -0.050   +0.174   -0.069  -0.052  -0.027  +0.164
ss_cold  1.50     0.762  0.754  0.817 to 0.688  0.613 to 0.729  -0.035   +0.148   -0.074  -0.055  -0.025  +0.141
ss_hot   1.62     0.828  0.816  0.653 to 0.782  0.716 to 0.985  +0.092   -0.157   -0.046  +0.175  +0.169  +0.100
ss_hot   1.50     0.738  0.727  0.651 to 0.680  0.704 to 0.879  +0.088   -0.147   -0.058  +0.087  +0.152  +0.023
ff_cold  1.98     1.042  1.035  0.819 to 1.161  0.674 to 1.197  -0.039   +0.092   +0.119  +0.224  +0.162  +0.361
ff_cold  1.50     0.758  0.753  0.786 to 0.722  0.624 to 0.777  -0.018   +0.109   -0.035  -0.029  +0.024  +0.129
ff_hot   1.98     1.155  1.129  0.505 to 1.210  0.685 to 1.444  +0.126   -0.271   +0.055  +0.650  +0.315  +0.444
ff_hot   1.50     0.821  0.798  0.500 to 0.778  0.639 to 1.011  +0.128   -0.229   -0.043  +0.321  +0.213  +0.159
=======  =======  =====  =====  ==============  ==============  =======  =======  ======  ======  ======  ======

The Y window is open at tt 1.8 V, at ss_hot at both supplies, at ff_cold 1.98 V and at ff_hot at both
supplies. It is closed at tt 1.5 V, at ss_cold at both supplies and at ff_cold 1.5 V. At ss_cold the p
source-gate voltages at -40 C push the lower Y edge 0.12 V above the upper one at 1.62 V. The bias
source and sink leave saturation, M1 carries 1.08 uA per unit and M3 falls into triode, which is the
latch of the architecture's quick runs. At ss_hot and ff_hot Y rests above its window, so the bias
source is out of saturation, and the M4 inequality is negative, so M4 stays saturated only through the
Vds of the bias sink. At 1.5 V the bias source is out of saturation at every corner, and the cell
rests there (``startup_low_vdd`` in the results).

Runs at ss_cold
---------------

The schematic was run at ss_cold before the layout, the osc bench at 1.62 V and the startup bench at
1.5 V, with ``make ss_cold`` (schematic netlist) and ``make attempts`` (netlists typed from the sizing
dict with one stated change each by ``schematic/sky130/attempts/netlist.tcl``). The typed baseline
gives the same figures as the schematic at tt. The runs below are of 2026-12-24 with the sizing of
commit 9ea427f. A void run names the level where ``out`` stayed and the supply current at the end of
its window, which ran to 16 first windows.

.. list-table::
   :header-rows: 1

   * - run
     - change
     - osc, ss_cold, 1.62 V
     - startup, ss_cold, 1.5 V
   * - schematic and baseline
     - none
     - void, out at 1.607 V, 54.2 uA
     - void, out at 1.494 V, 46.9 uA
   * - attempt 1 (isolated)
     - n pair in isolated p-wells, each body on its own source
     - void, out at 1.599 V, 58.2 uA
     - void, out at 1.469 V, 48.8 uA
   * - attempt 2 (reference)
     - ``ref`` moved to 4/9 of vdd (rtop 5 units), where the windows overlap at ss_cold
     - void, out at 1.594 V, 56.5 uA
     - void, out at 1.464 V, 47.4 uA
   * - attempt 3 (density)
     - attempt 2 with the p pair and the p Z mirror units doubled (half the p density)
     - void, out at 1.620 V, 61.1 uA
     - void, out at 1.500 V, 49.3 uA
   * - further run (lvt)
     - attempt 1 with every pfet changed to pfet_01v8_lvt, L at least 0.35 um
     - 67.2 MHz, 85.8 uA, duty 0.36
     - 1 cycle

No attempt with the named devices changes the verdict, and each costs area or a deep n-well, so the
cell keeps the baseline and the ss_cold rows stay on ``signoff/pending`` with no figure. The
low-threshold run meets both rows at ss_cold. Its variant is built as a rival in a later issue.

Sign-off results
----------------

SIGNOFF_RESULTS

Run times
---------

RUN_TIMES
