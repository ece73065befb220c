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
``z2``, which feeds the two-inverter buffer at ``out``. M1 and M3 sit in isolated p-wells of a deep
n-well, each body on its own source, so the n pair carries no body effect.

The cell is rodnic's sizing, ``rodnic/rodnic size --kit sky130 --rate 54.65e6 --cap 237e-15 --body
isolated`` (rodnic, The sky130 cell from rodnic), which writes the sizing dict ``build/sky130/sizing.tcl``
and the schematic ``build/sky130/nic_osc.sch``. xschem netlists the schematic in ``make netlist``, and
``layout/nic_osc.tcl`` with the sky130 adapter ``layout/sky130.tcl`` draws the same dict in ``make
layout``. The rate target is rodnic's figure for the cell at 14.99 uA. The studies from Margin against
parasitics to Wire resistance ran on the previous cell, whose n pair sat on vss with the p pair at 2
units, the p Z mirror at 2, 6 and 2 units and C 12 um (commit 6bbb3a6 and earlier), and were not rerun
on the repaired one. Some of them ran on the first cell, drawn from a hand-typed dict kept as
``tests/cases/rodnic/first_cell_sky130.tcl``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - vdd
     - supply
     - 1.8 V nominal, 1.62 V to 1.98 V at the fast corners; at ss the cell rests at 1.8 V at -40 C, at
       1.7 V at 0 C and below and at 1.62 V at 27 C and below, and at tt at 1.62 V at -20 C and below and
       at 1.7 V at -40 C; at ff it rests at 1.62 V and -40 C with low R and C, and runs under 50 MHz there
       (49.7 MHz) with high R and C (Repair of the bias stack); it starts at 1.5 V only at the hot corners
   * - vss
     - ground
     - ground and substrate
   * - iin
     - input
     - control current into the bias diode, 14.99 uA nominal, 5 uA to 50 uA over the decade at tt at
       27 C and at every ff corner but 1.62 V, -40 C; away from these only the nominal 14.99 uA is
       assured, and the cell can rest below 50 uA (Sign-off results)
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
   * - pair_n1, pair_n3
     - nfet_01v8
     - 5 / 0.15
     - m1 1, m3 2
     - translinear n pair, each in its own isolated p-well of one deep n-well
     - own p-wells on y (M1) and x (M3)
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
     - mzn0 1, mzn1 3, mzn2 1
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
     - 0.35 / 9.3
     - r 2, rtop 4, rbot 4
     - y to ref, vdd to ref, ref to vss
     - vss
   * - C
     - cap_mim_m3_1
     - 11.5 / 11.5
     - 1
     - top plate x, bottom vss
     - none

Sizing
------

The sizes follow from the equations below, worked with the kit's models in ngspice. The rate and
current figures are the simulated ones of the results section. rodnic predicts 54.65 MHz and 117.5 uA
at tt for this sizing against 70.24 MHz and 133.0 uA after extraction (22.2 % and 11.7 %).

Timing capacitor
   The kit models the MIM capacitance as C = Ca (W + dW)(L + dW), with Ca = 1.78 fF/um^2 and dW = 0.055 um
   at the low capacitance corner, 2.00 fF/um^2 and 0.15 um typical, and 2.23 fF/um^2 and 0.245 um at the
   high corner. C must hold 1.05 x 200 fF = 210 fF at the low corner. An 11.5 um square gives 237.7 fF
   there and 307.6 fF at the high corner (cap bench). The square is half a micron above the 11 um that
   the floor needs, because a larger C slows the tracking of X against the latch at Y (Loop gain at Y).
   With 11 um a typed netlist with extracted parasitics rests at ss, 1.62 V, 27 C, and with 12 um
   (iso_cap12, Repair of the bias stack) the rate at ss_hot falls to 50.2 MHz.

Bias
   The iin diode mb0 and the two bias paths are 1:1 mirrors of equal units, so the translinear bias
   is Ib = iin = 15 uA. L = 0.5 um keeps the mirror error at the different drain voltages of mb0, mb1
   and mb4 small. W = 16 um per nfet device (4 units of 4 um) keeps the nfets near 3 uA/um at the
   top of the decade (50 uA). Wider bias devices were tried and stopped the cell, because their
   drains load g1 and g2.

Translinear cell
   M3 is twice M1 (2 against 1 unit of 5/0.15) and M4 twice M2 (8 against 4 units), with the p
   devices four times as wide as the n devices, for the lower hole mobility and for headroom (Repair of
   the bias stack). With X at Y the loop
   Vgs(M1) + Vsg(M2) = Vgs(M3) + Vsg(M4) would give I3 = I4 = 2 Ib at equal drain voltages. The drains
   of M3 and M4 sit one Z diode from the rails, far below the Vds of the diodes M1 and M2, so
   drain-induced barrier lowering at L = 0.15 um takes part of that current. M1 carries
   13.5 uA of the 15 uA bias at tt (headroom table run).

Loop gain at Y
   During a jump g1 and g2 are held by their own capacitance, so Y is loaded by the sources of the
   diodes M1 and M2, 1/(gm1 + gm2), and much less by R. The gain from Y through M3 and M4, the Z
   mirrors and back into Y is then about k A gm3 / gm1 per half, with A the width ratio of M3 to M1
   (and M4 to M2) and k the gain of the Z mirrors into Y. The first sizing had A = k = 1, and with the
   current lost to drain-induced barrier lowering that gain sat near 1. Its extracted layout rested
   at tt. A = 2 and k = 3 (mzp1 on mzp0 and mzn1 on mzn0 at 3:1, the z2 outputs at 1:1) made the
   extracted cell run at the five corners of the specification but ss_cold.

   The rest point must be unstable, so the latch at Y must outrun the tracking of X. X follows Y
   at a rate of about G / C, with G the transconductance of M3 and M4, while Y regenerates at a rate
   set by the gain above and the capacitance of y, g1 and g2. At ff with 1.62 V and 125 C and at ss
   with 125 C and low R and C, the extracted cell of 11005eb stayed at its DC operating point while
   its schematic ran. The next cell halved the translinear pair (M1 1, M3 2, M2 2, M4 2 + 2 units) and
   both Z mirrors (mzp 2, 6, 2 and mzn 1, 3, 1), keeping A = 2 and k = 3, so the gate load on g1 and
   g2 and the junctions on y, nd3 and nd4 halved while the currents stayed, and C grew from 11 to 12
   um, which slows X. Each pair unit adds 3.1 fF (n) or 4.0 fF (p) of gate capacitance at the tt rest
   point (ngspice cgg). The repair of the bias stack doubled the p units again for headroom, and C
   went to 11.5 um to keep the rate at ss_hot.

   On the previous cell the candidates were drawn by the generator, extracted and run at every corner with 0 and 40 fF
   added on each of y, g1 and g2 (``make candidates``, run of 2026-12-25, 12 min 10 s with 4 jobs, and repair_nz alone with
   ``make candidates CANDIDATES=repair_nz``). Each is a file of
   ``schematic/sky130/attempts`` applied to the sizing dict.

   .. list-table::
      :header-rows: 1

      * - candidate
        - change from the cell
        - least rate at 15 uA
        - 15 uA with 40 fF added
        - 50 uA
      * - repair_previous
        - pair, Z mirrors and C of 11005eb
        - 57.5 MHz at ss_hot
        - rests at ff_hot_low and ss_hot_rlow even without added capacitance
        - rests at ss_hot, ff_hot_low and ss_hot_rlow, and at tt and ff_hot with 40 fF
      * - repair_cap
        - as repair_previous with C 13 um
        - 45.2 MHz at ss_hot, under the rate row
        - runs at every corner but ss_cold
        - rests at ss_hot and ss_hot_rlow, and at ff_hot_low with 40 fF
      * - repair_zmirror
        - as repair_previous with the Z mirrors halved and C 12 um
        - 51.2 MHz at ss_hot
        - runs at every corner but ss_cold
        - rests at ss_hot and ss_hot_rlow, and at ff_hot_low with 40 fF
      * - repair_small_cap
        - the cell with C 11 um
        - 66.4 MHz at ss_hot
        - rests at ff_hot_low and ss_hot_rlow
        - rests at tt, ss_hot, ff_hot_low and ss_hot_rlow
      * - repair_nz
        - the cell with the n Z mirror at 2, 6 and 2 units (half the density of its diode)
        - 57.4 MHz at ss_hot
        - runs at every corner but ss_cold
        - rests at tt, ss_hot and ss_hot_rlow, and at ff_hot_low with 40 fF
      * - baseline (the cell)
        - none
        - 58.5 MHz at ss_hot
        - runs at every corner but ss_cold
        - rests at ss_hot and ss_hot_rlow, and at tt and ff_hot_low with 40 fF

   The cell is the only candidate that runs with 40 fF at every corner but ss_cold and keeps 8 MHz
   above the rate row at ss_hot. Halving the pair as well as the Z mirrors is what buys that rate, because
   the pair then adds less capacitance to g1, g2 and y for the same bias. The top of the decade at the
   slow hot corners is lost in every candidate, because the bias source, the bias sink and M4 leave
   saturation at 50 uA and 1.62 V. repair_nz came from the review of the repair (design review,
   row 37). It starts at ss_hot and 1.5 V in 1 cycle, where the cell stops after 6, but it rests at tt
   and 50 uA, which would lose the rate span at tt, so the cell keeps the halved n Z mirror.

Rate
   The cell is bias-limited. The rate follows iin (rate_span in the results) while R changes it
   little: on the first sizing, whose X swung 0.24 V at tt, R four times larger lowered the rate by
   7 %. The benches take the design input current and the rate that sizes their first window from
   rodnic's operating point (build/sky130/operating.spice, 14.99 uA and 70.24 MHz). The studies of the
   first cell used 15 uA and 70 MHz. The low-threshold variant takes its own from rodnic
   (build/sky130_lvt/operating.spice, 14.9 uA and 66.01 MHz).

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
   where the DC loop gain k G R_eff exceeds 1. G = 2 gm(M3 unit) + 4 gm(M4 unit) is the
   transconductance from X to the current of the n and p halves. From the rest points of the headroom
   table (tt, 1.8 V, 15 uA) G = 2 x 111.5 + 4 x 39.1 = 379 uS and k G R_eff = 46. At the bottom of the
   decade (5 uA) at ss_hot G = 2 x 48.4 + 4 x 17.7 = 168 uS and k G R_eff = 20 with R_eff at its tt
   value. At ss_cold (1.62 V, 15 uA) G = 2 x 4.6 + 4 x 1.6 = 16 uS and k G R_eff = 1.9, but there M3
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
the MIM capacitor sits beside it with its top plate on x. M1 and M3 each sit in a p-tap ring tied
to their own source (y and x) inside one deep n-well, whose n-well ring on its edge is tied to vdd. The
deep n-well keeps 4.5 um from every other n-well (nwell.7). The nets y, g1, g2, nd3 and nd4 take the
tracks next to their blocks with an empty track on either side. Their extracted capacitance is 53.4 fF
on y, 24.6 fF on g1, 29.2 fF on g2, 37.1 fF on nd3 and 29.1 fF on nd4, of which about 5.5 fF on y and
7 fF on x is the isolated p-wells' junction to the deep n-well, which Magic extracts as a fixed
capacitance to vdd (120 aF/um^2). Every port is labelled on metal in the top cell. The cell measures
83.5 um by 66.7 um (5565.7 um^2).

``checks/rings.py`` (``make rings``, KLayout Python) reads the GDS and checks the rings. Each n-well
that holds p+ device diffusion must be enclosed by a closed, contacted n-tap ring, each group of n+
device diffusion outside the wells by a closed p-tap ring, and all device diffusion by a p ring inside
an n ring. A ring is closed when its taps leave no gap wider than the kit's tap or active spacing,
0.27 um on sky130 (difftap.3) and 0.21 um on sg13g2 (Act.b). The named cell passes with 15 rings and the variant with 14
(seven n-wells, five n groups and the two core rings). The resistor block's p ring, which holds no
device diffusion, is not judged, nor the contact density of a ring. The [[fault]] ring_missing of
``signoff/nic_osc_sky130.toml`` leaves the core n ring out of the generator (``tests/faults/ring_missing.patch``)
and the check then reports ``missing: core n ring``. The test cases of both kits' layers are written
at test time by ``tests/cases/rings/make_cases.py``.

Headroom windows
----------------

The bias branch needs Y between Vsg(M2) + Vdsat(sink) and vdd - Vgs(M1) - Vdsat(source), and the output
branch needs X between Vgs(n diode) + Vdsat(M4) and vdd - Vsg(p diode) - Vdsat(M3). The table gives both
windows at the rest point, with every body effect as drawn, at each corner of the specification and at
the start-up supply of 1.5 V, and their overlap, which is the range that X and Y can share. The margins are Vds - Vdsat of the bias source, the bias sink, M3 and M4,
and the two saturation inequalities; a negative figure is a device out of saturation. Made by
``make headroom`` (``benches/headroom.py`` on the netlist typed from the sizing dict), run of 2026-12-26 on
the repaired cell at ee5801a. A corner that differs from another in its supply alone has no second 1.5 V row.

All voltages are in volts, at the design input current of 15 uA.

=============  =======  =====  =====  ==============  ==============  =======  =======  =======  ======  ======  ======  ======
corner         vdd (V)  Y      X      Y window        X window        overlap  M3 rule  M4 rule  source  sink    M3      M4
=============  =======  =====  =====  ==============  ==============  =======  =======  =======  ======  ======  ======  ======
tt             1.80     0.951  0.952  0.775 to 1.023  0.745 to 1.044  +0.248   -0.072   -0.041   +0.073  +0.176  +0.093  +0.207
tt             1.50     0.758  0.761  0.763 to 0.737  0.713 to 0.777  -0.026   -0.051   -0.020   -0.021  -0.005  +0.017  +0.048
ss_cold        1.62     0.875  0.826  0.922 to 0.818  0.678 to 0.779  -0.143   -0.119   +0.187   -0.057  -0.047  -0.048  +0.149
ss_cold        1.50     0.804  0.761  0.859 to 0.733  0.638 to 0.722  -0.136   -0.090   +0.164   -0.070  -0.055  -0.039  +0.124
ss_hot         1.62     0.876  0.869  0.661 to 0.844  0.774 to 0.968  +0.070   +0.012   -0.209   -0.032  +0.215  +0.099  +0.095
ss_hot         1.50     0.784  0.777  0.659 to 0.734  0.759 to 0.864  -0.025   +0.017   -0.196   -0.050  +0.125  +0.087  +0.018
ff_cold        1.98     1.059  1.060  0.824 to 1.229  0.709 to 1.186  +0.362   -0.120   +0.060   +0.170  +0.235  +0.126  +0.351
ff_cold        1.50     0.774  0.775  0.798 to 0.763  0.657 to 0.764  -0.035   -0.074   +0.087   -0.011  -0.023  -0.011  +0.118
ff_hot         1.98     1.200  1.177  0.512 to 1.277  0.740 to 1.432  +0.537   +0.045   -0.319   +0.077  +0.688  +0.255  +0.437
ff_hot         1.50     0.860  0.840  0.508 to 0.820  0.690 to 1.000  +0.130   +0.073   -0.274   -0.040  +0.352  +0.161  +0.150
ff_hot_low     1.62     0.948  0.928  0.509 to 0.930  0.704 to 1.105  +0.226   +0.067   -0.287   -0.018  +0.439  +0.177  +0.224
ss_hot_rlow    1.62     0.874  0.868  0.661 to 0.843  0.774 to 0.968  +0.069   +0.012   -0.209   -0.030  +0.213  +0.101  +0.093
ss_hot_rlow    1.50     0.783  0.777  0.659 to 0.734  0.760 to 0.864  -0.026   +0.018   -0.196   -0.049  +0.124  +0.087  +0.017
ff_cold_rhigh  1.98     1.061  1.062  0.824 to 1.229  0.709 to 1.186  +0.362   -0.120   +0.060   +0.168  +0.238  +0.124  +0.353
ff_cold_rhigh  1.50     0.775  0.775  0.798 to 0.763  0.657 to 0.764  -0.035   -0.074   +0.087   -0.012  -0.023  -0.012  +0.118
ff_hot_rhigh   1.98     1.204  1.180  0.513 to 1.277  0.740 to 1.431  +0.537   +0.045   -0.319   +0.073  +0.692  +0.251  +0.440
ff_hot_rhigh   1.50     0.863  0.841  0.508 to 0.821  0.689 to 1.001  +0.132   +0.072   -0.273   -0.042  +0.355  +0.160  +0.152
tt_cold        1.80     0.908  0.917  0.899 to 1.004  0.733 to 0.941  +0.042   -0.142   +0.111   +0.096  +0.009  +0.024  +0.184
tt_cold        1.50     0.797  0.769  0.842 to 0.743  0.653 to 0.732  -0.110   -0.087   +0.134   -0.054  -0.045  -0.037  +0.117
ss_cold_nom    1.80     0.943  0.927  0.966 to 0.961  0.742 to 0.885  -0.081   -0.157   +0.167   +0.018  -0.023  -0.042  +0.185
ss_cold_nom    1.50     0.802  0.761  0.857 to 0.732  0.638 to 0.722  -0.135   -0.089   +0.163   -0.070  -0.055  -0.039  +0.124
ss_room_low    1.62     0.821  0.825  0.838 to 0.808  0.758 to 0.813  -0.030   -0.089   +0.007   -0.013  -0.017  -0.011  +0.067
ss_room_low    1.50     0.764  0.761  0.810 to 0.710  0.720 to 0.732  -0.100   -0.072   +0.018   -0.054  -0.046  -0.028  +0.041
ff_cold_low    1.62     0.823  0.830  0.814 to 0.875  0.678 to 0.859  +0.045   -0.091   +0.082   +0.052  +0.009  +0.030  +0.152
ff_cold_low    1.50     0.775  0.775  0.798 to 0.763  0.657 to 0.764  -0.035   -0.074   +0.087   -0.012  -0.023  -0.012  +0.118
ss_zero        1.80     0.909  0.917  0.900 to 0.971  0.778 to 0.927  +0.028   -0.133   +0.055   +0.062  +0.009  +0.011  +0.138
ss_zero        1.50     0.782  0.762  0.837 to 0.718  0.687 to 0.722  -0.119   -0.084   +0.084   -0.064  -0.054  -0.041  +0.076
ss_room        1.80     0.921  0.926  0.851 to 0.979  0.784 to 0.969  +0.118   -0.105   -0.006   +0.058  +0.070  +0.043  +0.142
=============  =======  =====  =====  ==============  ==============  =======  =======  =======  ======  ======  ======  ======

At tt and 1.8 V the bias source, the sink, M3 and M4 keep 73 mV or more. The M3 rule reads negative
at every corner because M1 has no body effect, and M3 stays saturated through the Vds of the bias
source. At ss_cold_nom the Y window is closed (0.966 to 0.961 V), the sink and M3 leave saturation and
the cell rests. At ss_room_low the overlap is closed by 0.030 V, with the source, sink and M3 between
11 and 17 mV out of saturation, and the extracted cell rests there, though a typed netlist with the previous cell's parasitics runs. At
1.5 V every margin holds only at the hot corners.

Repair of the bias stack
------------------------

The previous cell, with the n pair on vss, rested after extraction at tt, 1.8 V, -40 C, at ss below
27 C or at 1.62 V, at ff, 1.62 V, -40 C, and at the top of the input decade at the slow corners. The
bias stack Vdsat(source) + Vgs(M1) + Vsg(M2) + Vdsat(sink) filled the supply there, and M1, with its
source at y and its body on vss, carried about 0.1 V of body effect. The repair puts M1 and M3 in
isolated p-wells, each body on its own source, which lowers Vgs(M1) and with it the M3 rule, so the p
pair and the p Z diode move to half their former density to keep M3 and the sink saturated. Typed
netlists with the previous cell's extracted capacitance picked the change: the isolated pair alone left ss_room_low and ff_cold_low resting,
half the p density without isolation did the same, and C 11 um instead of 11.5 um made ss_room_low
rest.

The misses that remain were attempted as below (``make repair_attempts``, runs of 2026-12-26), each a
file of ``schematic/sky130/attempts`` applied to the repaired sizing, drawn by the generator,
extracted, and run with osc and startup at ss_hot, tt, ff_hot, tt_cold, ff_cold_low, ss_cold_nom and
ss_room_low, with osc at 50 uA at ss_room, and with osc and startup at ff, 1.62 V, -40 C with low and
with high R and C (ff_cold and ff_cold_rhigh at 1.62 V). ss_cold_nom rests in every attempt. "stops"
means that start-up runs the given cycles after the ramp and settles at the rest point.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - rate at ss_hot
     - ss_room_low
     - ss_room, 50 uA
     - ff, 1.62 V, -40 C, low R and C
     - same, high R and C
     - rows lost
   * - the cell
     - none
     - 53.2 MHz
     - rests, start-up stops after 2 cycles
     - rests
     - rests, start-up stops after 1 cycle
     - 49.7 MHz
     - none
   * - iso_cap12
     - C 12 um
     - 50.2 MHz
     - 75.0 MHz, start-up 1 cycle
     - rests
     - rests, start-up stops after 2 cycles
     - 48.1 MHz
     - none, but ss_hot keeps 0.2 MHz and ff_cold_low 1.0 MHz above the rate row
   * - iso_double_n
     - n pair at 2 and 4 units
     - 51.3 MHz
     - 69.7 MHz, start-up 1 cycle
     - rests
     - rests, start-up stops after 1 cycle
     - 47.0 MHz
     - none, but ff_cold_low keeps 0.07 MHz above the rate row
   * - iso_double_nz
     - as iso_double_n with the n Z mirror at 2, 6 and 2 units
     - 52.7 MHz
     - rests
     - rests
     - rests, start-up stops after 1 cycle
     - rests
     - ff_cold_low rests
   * - iso_quarter
     - p pair and p Z mirror at 8, 8 + 8 and 8, 24, 8 units
     - 47.6 MHz
     - 57.8 MHz, start-up 2 cycles
     - rests
     - rests, start-up rests
     - rests
     - rate at ss_hot, idd at ff_hot (318.5 uA), ff_cold_low and start-up at 1.5 V at ff_hot rest
   * - iso_wide_n
     - n pair at 2 and 4 units, p pair and p Z mirror at 6, 6 + 6 and 6, 18, 6
     - 48.3 MHz
     - 60.4 MHz, start-up 1 cycle
     - 170.4 MHz
     - rests, start-up rests
     - 42.3 MHz
     - rate at ss_hot and at ff_cold_low (44.1 MHz), start-up at 1.5 V at ff_hot
   * - iso_bias
     - every bias device at twice its units
     - 49.8 MHz
     - rests
     - rests
     - rests, start-up stops after 1 cycle
     - 45.0 MHz
     - rate at ss_hot, ff_cold_low and start-up at 1.5 V at ff_hot rest
   * - iso_bias_n
     - n bias devices at 8 units (sink Vdsat)
     - 51.5 MHz
     - rests
     - rests
     - rests, start-up stops after 1 cycle
     - 47.6 MHz
     - start-up at 1.5 V at ff_hot rests
   * - iso_r3
     - NIC resistor at 3 units
     - 51.0 MHz
     - rests
     - rests
     - rests, start-up stops after 1 cycle
     - 49.1 MHz
     - none
   * - iso_bias_short
     - bias devices at L = 0.25 um
     - 53.0 MHz
     - 65.6 MHz, start-up 1 cycle
     - 180.8 MHz
     - rests, start-up rests
     - 42.6 MHz
     - rate at ff_cold_low (45.4 MHz); it starts at 1.5 V at tt (1 cycle)
   * - iso_ref
     - reference divider at 6 over 7 units (ref 7/13 of vdd)
     - 50.4 MHz
     - rests
     - rests
     - rests, start-up stops after 2 cycles
     - 47.8 MHz
     - none
   * - iso_k4
     - Z mirrors into y at 4:1 (mzp1 16, mzn1 4 units)
     - 46.4 MHz
     - 68.7 MHz, start-up 1 cycle
     - 181.8 MHz
     - rests from its DC point, start-up 0 cycles
     - 46.9 MHz
     - rate at ss_hot and at ff_cold_low (49.96 MHz)

iso_cap12 and iso_double_n mend ss_room_low but hold the rate row by 0.2 MHz and 0.07 MHz. The same
12 um capacitor written into the cell's extracted netlist, rather than drawn, rests at ss_room_low,
so that point turns on differences smaller than those between two extractions of one change.
Every attempt that opens ss_room_low or the top of the decade at ss_room takes the rate at ss_hot or at
ff_cold_low to the row or under it, through more device width, a larger C, shorter bias devices or more
Z gain. At ff, 1.62 V, -40 C the rest point of the extracted cell has the sink at 62 mV and M3 at
68 mV from drain to source, both in triode, and with typical R and C x swings 46 mV (the osc deck with
y, x, g1, g2, nd3 and nd4 written out, runs of 2026-12-26); with low R and C the rest point is stable,
and with high R and C the cell runs at 49.7 MHz. No attempt runs there with
low R and C or reaches 50 MHz with high R and C. The cell is therefore kept, and its misses stand on
``signoff/pending``. Between the corners, the osc bench on the
extracted cell (``signoff sim signoff/nic_osc_sky130.toml osc --corner tt,ss_room,ff_cold_low`` at
1.62 V and 1.7 V and -40, -20, 0 and 85 C, and at ss at 1.62, 1.7 and 1.8 V and -20, 27 and 50 C,
typical R and C) gives these limits of operation:

=======  ====================================  ==================================
process  runs                                  rests
=======  ====================================  ==================================
ss       1.8 V at -20 C and above, 1.7 V at    1.8 V at -40 C, 1.7 V at 0 C and
         27 C and above, 1.62 V at 50 C and    below, 1.62 V at 27 C and below
         above
tt       1.7 V at -20 C and above, 1.62 V at   1.7 V at -40 C, 1.62 V at -20 C
         0 C and above                         and below
ff       1.62 V and 1.7 V from -40 C to 85 C   none of these points
=======  ====================================  ==================================

With low R and C, ff rests at 1.62 V and -40 C and runs at 1.62 V and -20 C (64.0 MHz) and at 1.7 V
and -40 C (60.7 MHz); with high R and C it runs at 1.62 V and -40 C under the rate row (49.7 MHz) and
at 1.62 V and -20 C at 57.4 MHz (osc bench on the extracted cell, runs of 2026-12-26).


Margin against parasitics
-------------------------

This section is of the previous cell (n pair on vss, commit 6bbb3a6 and earlier).
``make margin`` extracts the layout, adds the same capacitance from each of y, g1 and g2 to vss inside the
cell and runs the osc bench, which starts from the DC operating point, at every corner of the
configuration. It steps through 0, 10, 20, 40, 80 and 160 fF at 5, 15 and 50 uA at the corner's supply
and at 15 uA and 1.5 V (``benches/margin.py``). The table gives the largest step up to which every step
ran, with the rate at 0 fF in MHz. "none" means the extracted cell itself rests there. Run of 2026-12-25
on the layout of commit 37e5837, 10 min 19 s with 3 jobs.

=============  ===================  ===================  ===================  ===================
corner         5 uA                 15 uA                50 uA                15 uA, 1.5 V
=============  ===================  ===================  ===================  ===================
tt             160 or more (34.5)   80 fF (70.5)         10 fF (215.7)        none
ss_cold        none                 none                 none                 none
ss_hot         80 fF (26.7)         80 fF (58.5)         none                 none
ff_cold        80 fF (45.6)         80 fF (89.7)         80 fF (209.1)        none
ff_hot         80 fF (43.4)         80 fF (90.1)         80 fF (197.8)        20 fF (86.3)
ff_hot_low     40 fF (41.2)         40 fF (83.9)         10 fF (237.9)        20 fF (86.3)
ss_hot_rlow    80 fF (33.6)         40 fF (74.8)         none                 none
ff_cold_rhigh  160 or more (38.8)   160 or more (76.0)   160 or more (178.4)  none
ff_hot_rhigh   160 or more (37.4)   160 or more (76.9)   80 fF (166.4)        40 fF (68.6)
=============  ===================  ===================  ===================  ===================

The aim is 40 fF at every point. It is met at 5 and 15 uA at every corner but ss_cold. At 50 uA it is
missed at tt and ff_hot_low (10 fF) and at ss_hot and ss_hot_rlow, where the cell rests without added
capacitance because the bias source, the sink and M4 leave saturation at the top of the decade. At
1.5 V the cell rests at tt, ss_cold, ss_hot, ss_hot_rlow, ff_cold and ff_cold_rhigh (Start-up at 1.5 V),
and holds 20 fF at ff_hot and 40 fF at ff_hot_rhigh. The 0 fF rates equal those of the sign-off run
(70.465 MHz at tt in both).

Runs at ss_cold
---------------

This section is of the previous cell (n pair on vss, commit 6bbb3a6 and earlier).
The schematic was run at ss_cold, the osc bench at 1.62 V and the startup bench at 1.5 V, with
``make ss_cold`` (schematic netlist) and ``make attempts`` (netlists typed from the sizing dict with one
stated change each by ``schematic/sky130/attempts/netlist.tcl``). The typed baseline gives the same
figures as the schematic. The runs below are of 2026-12-25 with the sizing of this repair. A void run
names the level where ``out`` stayed and the supply current at the end of its window, which ran to 16
first windows.

.. list-table::
   :header-rows: 1

   * - run
     - change
     - osc, ss_cold, 1.62 V
     - startup, ss_cold, 1.5 V
   * - schematic and baseline
     - none
     - void, out at 0.000 V, 52.9 uA
     - void, out at 0.000 V, 47.9 uA
   * - attempt 1 (isolated)
     - n pair in isolated p-wells, each body on its own source
     - void, out at 0.000 V, 55.7 uA
     - void, out at 0.000 V, 49.1 uA
   * - attempt 2 (reference)
     - attempt 1 with ``ref`` moved to 4/9 of vdd (rtop 5 units)
     - void, out at 0.000 V, 54.1 uA
     - void, out at 0.000 V, 47.7 uA
   * - attempt 3 (density)
     - attempt 2 with the p pair and the p Z mirror units doubled (half the p density)
     - void, out at 0.010 V, 58.4 uA
     - void, out at 0.003 V, 49.0 uA
   * - attempt 4 (tenth)
     - the n and p pair at one tenth of the density of 11005eb (m1 20, m3 40, m2 40, m4 40 + 40 units)
     - void, out at 0.000 V, 67.9 uA
     - void, out at 0.000 V, 54.5 uA
   * - further run (lvt)
     - attempt 1 with every pfet changed to pfet_01v8_lvt, L at least 0.35 um
     - 64.2 MHz, 84.3 uA, duty 0.38
     - 1 cycle

The drawn and extracted tenth (Start-up at 1.5 V) also rests in the startup bench at ss_cold and 1.62 V.
No attempt with the named devices changes the verdict at ss_cold. The p source-gate voltage at -40 C
closes the Y window whatever the n density, so the rate, idd and startup rows at ss_cold stay on
``signoff/pending`` with no figure. The low-threshold run meets both rows at ss_cold. Its variant is
built as a rival in a later issue.

Start-up at 1.5 V
-----------------

This section is of the previous cell (n pair on vss, commit 6bbb3a6 and earlier).
At 1.5 V the cell rests at tt, ss_cold and ff_cold (and ss_hot_rlow and ff_cold_rhigh), and starts at
ff_hot within 2 cycles. At ss_hot the ramp starts it, but it stops at its rest point 6 cycles after the
ramp, so the bench voids the run. The first sizing started there in 1 cycle. Three attempts were drawn by the generator and extracted
(``make low_vdd``, run of 2026-12-25, 7 min 32 s with 3 jobs), each run with osc and startup at tt,
ss_cold, ff_cold and ff_hot and with the headroom table of its typed netlist. The generator draws no
deep n-well, so an isolated n pair is applied to the extracted netlist. The bodies of the g1 nfets are
tied to their sources and 15 fF of estimated p-well junction is added on each of y and x.

.. list-table::
   :header-rows: 1

   * - attempt
     - change from the cell
     - area
     - osc at 1.62 V to 1.98 V
     - startup at 1.5 V
   * - tenth
     - pair at one tenth of the density of 11005eb, m1 20, m3 40, m2 40, m4 40 + 40 units
     - 14774 um^2
     - void at tt, ss_cold, ff_cold and ff_hot
     - void at all four
   * - isolated
     - n pair in isolated p-wells, bodies on their sources
     - 4647 um^2 and the deep n-well
     - 73.3 MHz tt, 93.4 MHz ff_cold, 120.5 MHz and 262.3 uA ff_hot, void ss_cold
     - void at tt, ss_cold, ff_cold; 1 cycle at ff_hot
   * - wide, isolated
     - pair at the units of 11005eb, every bias device at twice its units, isolated n pair
     - 5334 um^2 and the deep n-well
     - 48.1 MHz tt, 60.9 MHz ff_cold, 98.3 MHz and 269.8 uA ff_hot, void ss_cold
     - 1 cycle at tt and ff_hot, void at ss_cold and ff_cold

The tenth opens every window at tt and 1.5 V (source +0.032 V, sink +0.095 V, M3 +0.014 V, M4
+0.016 V). Its 60 units on g1 and 120 on g2 add 147 fF and 379 fF of gate capacitance (2.4 fF and 3.1 fF
a unit, ngspice cgg at the tt rest point), and its longer routing puts 102 fF on g1, 129 fF on g2 and
162 fF on y. The latch at Y is then slower than the tracking of X, so the rest point is stable at every
corner and supply, and the cell also breaks the area limit. The isolated pair lowers Vgs(M1) by the body
effect, but at tt and 1.5 V the Y window stays closed by 0.054 V, with the bias source and sink 25 mV
and 28 mV out of saturation, and at ff_cold it is closed by 0.055 V. The wide, isolated attempt starts at
tt and 1.5 V, but its rate at tt falls to 48.1 MHz, under the 50 MHz of the rate row, and at ff_cold and
1.5 V the sink and M3 stay 15 mV and 26 mV out of saturation. At ss_cold no attempt opens the Y window
(lower edge 0.097 V to 0.127 V above the upper one at 1.5 V).

The row therefore stands on ``signoff/pending`` as out of reach with pfet_01v8, best figure 2 cycles at
ff_hot and void at tt, ss_cold and ff_cold. The stack of the bias branch, Vdsat(source) + Vgs(M1) +
Vsg(M2) + Vdsat(sink), needs more than 1.5 V at those corners unless the pair runs at a density whose
capacitance stops the cell.

Crossing study
--------------

This section is of the previous cell (n pair on vss, commit 6bbb3a6 and earlier).
The crossing study runs the startup bench on the extracted layout at the corners of the specification,
the four crossing corners of the configuration, and two more crossings of the specification's ranges,
ss_cold_rlow (ss, 1.62 V, -40 C, low R and C) and ff_cold_low (ff, 1.62 V, -40 C, low R and C). Each
point runs with the bench's ramp of 10 / rate_pred (143 ns with the first cell's 70 MHz), a 1 us ramp and a 10 us ramp, at the
corner's supply and at 1.5 V. ``benches/crossing_sky130.toml`` holds the corners, and ``make crossing``
holds the commands. The figures are of 2026-12-25, from those commands run one at a time with 3 jobs on
the layout of commit 37e5837. The figure is the cycle count of the startup bench. A void run names the
level where ``out`` rests over the last fifth of its window.

.. list-table::
   :header-rows: 1

   * - corner
     - vdd (V)
     - 143 ns ramp
     - 1 us ramp
     - 10 us ramp
   * - tt
     - 1.80
     - 1
     - 0
     - 0
   * - ss_hot
     - 1.62
     - 1
     - 1
     - 0
   * - ff_cold
     - 1.98
     - 1
     - 0
     - 0
   * - ff_hot
     - 1.98
     - 0
     - 0
     - 0
   * - ff_hot_low
     - 1.62
     - 1
     - 3
     - 0
   * - ff_hot and ff_hot_low
     - 1.50
     - 2
     - 3
     - 0
   * - ss_hot_rlow
     - 1.62
     - 1
     - 2
     - 0
   * - ff_cold_rhigh
     - 1.98
     - 1
     - 0
     - 0
   * - ff_hot_rhigh
     - 1.98
     - 0
     - 0
     - 0
   * - ff_hot_rhigh
     - 1.50
     - 1
     - 2
     - 0
   * - tt
     - 1.50
     - void, out at 0.739 V
     - void, 0.739 V
     - void, 0.739 V
   * - ss_hot and ss_hot_rlow
     - 1.50
     - void, ss_hot after 6 cycles, out at 1.069 V
     - void, 1.069 V
     - void, 1.069 V
   * - ff_cold and ff_cold_rhigh
     - 1.50
     - void, out at 1.487 V
     - void, 1.487 V
     - void, 1.487 V
   * - ss_cold and ss_cold_rlow
     - 1.62 and 1.50
     - void, out at 0 V
     - void, 0 V
     - void, 0 V
   * - ff_cold_low
     - 1.62
     - void, out at 1.620 V
     - void, 1.620 V
     - void, 1.620 V
   * - ff_cold_low
     - 1.50
     - void, out at 1.487 V
     - void, 1.487 V
     - void, 1.487 V

The slow ramps add no failure of their own. Every point that is void with a slow ramp is void with the
bench's ramp too, a 1 us ramp adds at most 2 cycles, and every start with a 10 us ramp reads 0, because
the cell runs before the supply settles. The osc bench, which starts from the DC operating point, rests
at ss_cold, ss_cold_rlow and ff_cold_low as well, so those failures are not caused by the ramp. At -40 C
and 1.62 V the p source-gate voltages close the Y window with ff devices too. ff_cold_low is not a corner
of the configuration, and its failure stands on ``signoff/pending`` with the ss_cold rows, which share
its cause. The settled period at the corner supplies moves by less than 0.01 ns between ramps.

Wire resistance
---------------

This section is of the previous cell (n pair on vss, commit 6bbb3a6 and earlier).
``signoff extract`` with ``parasitics = "rc"`` adds 5451 resistors and 342 capacitors to the same 75
devices. The table compares it with the capacitance-only extraction at tt and at the slow and fast hot
corners of least margin (``make crossing``, same run). Start-up is with the bench's ramp.

.. list-table::
   :header-rows: 1

   * - corner
     - rate C / rc (MHz)
     - idd C / rc (uA)
     - start-up C / rc
     - start-up at 1.5 V, C / rc
     - osc run time C / rc
   * - tt
     - 70.465 / 69.131
     - 112.79 / 111.92
     - 1 / 1
     - void / void
     - 1.5 s / 32.7 s
   * - ss_hot
     - 58.464 / 57.923
     - 102.32 / 102.12
     - 1 / 1
     - void after 6 / after 3 cycles
     - 1.5 s / 36.1 s
   * - ss_hot_rlow
     - 74.789 / 74.294
     - 116.21 / 116.45
     - 1 / 1
     - void / void
     - 1.4 s / 28.4 s
   * - ff_hot_low
     - 83.945 / 82.108
     - 144.82 / 143.63
     - 1 / 1
     - 2 / 2
     - 1.4 s / 25.7 s

Wire resistance lowers the rate by 0.7 % to 2.2 % and moves idd by less than 1 %. It changes no cycle
count and turns no point from running to void. An rc run takes about 20 times as long (the runs shared
the machine with others, so the times are a guide), so sign-off keeps the capacitance-only extraction.

Low-threshold variant
---------------------

``nic_osc`` in ``build/sky130_lvt/`` is the rival of the cell for the slow corners. rodnic sizes it
(``rodnic size --kit sky130 --pfet lvt --nfet lvt --rate 66e6``, ``make netlist_lvt``) with
nfet_01v8_lvt for the translinear pair and the n Z mirror, pfet_01v8_lvt for every pfet, and nfet_01v8
for the bias mirrors and the buffer. Its schematic and symbol are committed in ``views/sky130_lvt`` and
held to the built ones by [[rebuilt]] entries, xschem writes its netlist, the same generator draws it
(``make layout_lvt``), and ``signoff/nic_osc_lvt_sky130.toml`` signs it off against the same rows, the
four crossing corners, both layout faults and the mirror fault. rodnic's prediction sits beside it in
build/sky130_lvt (66.01 MHz and 146.3 uA at 14.9 uA), so model_rate and model_idd measure rodnic. The
earlier variant, with nfet_01v8 throughout, is kept as ``tests/cases/rodnic/pfet_lvt_variant.tcl`` for
``make lvt_isolation`` and ``make lvt_attempts``.

.. list-table::
   :header-rows: 1

   * - group
     - pfet_01v8 cell
     - variant
   * - pair_n, zmirror_n
     - nfet_01v8, 5 / 0.15
     - nfet_01v8_lvt, 5 / 0.15
   * - pair_p2, pair_p4a, pair_p4b, zmirror_p
     - pfet_01v8, 5 / 0.15
     - pfet_01v8_lvt, 5 / 0.35
   * - inverter_p, buffer_p
     - pfet_01v8, 1 / 0.15 and 2 / 0.15
     - pfet_01v8_lvt, 1 / 0.35 and 2 / 0.35
   * - bias_p
     - pfet_01v8, 8 / 0.5
     - pfet_01v8_lvt, 8 / 0.5
   * - capacitor
     - 12 um (258 fF at the low corner)
     - 10.9 um (213.3 fF at the low corner)

0.35 um is the shortest length of pfet_01v8_lvt. Units, bias_n, the inverter and buffer nfets, R and
the reference are those of the cell. The variant measures 4769.9 um^2. The n pair stays on vss, because
the isolated p-wells bought no row on the earlier variant (``make lvt_isolation``) and a body tie on M1
alone unbalances the translinear loop.

Candidates
   ``make lvt_candidates`` (run of 2026-12-25) sizes five sets of rodnic targets, draws and extracts
   each, and runs the margin ladder with start-up at 1.5 V (0, 10, 20 and 40 fF on y, g1 and g2). The
   three at 66, 62 and 58 MHz are the same cell at different design currents.

   .. list-table::
      :header-rows: 1

      * - candidate
        - rodnic targets
        - topology, design current
        - rate at ss_hot
        - start-up at ss_cold, 1.5 V (0, 10, 20, 40 fF)
        - points under 40 fF
      * - default
        - 75 MHz, 210 fF
        - first alternative (1, 2, 5 um, 8), 14.63 uA
        - 56.1 MHz at 15 uA
        - rests at every step
        - 9
      * - cap258
        - 70.23 MHz, 258 fF
        - first alternative, 14.64 uA
        - 51.1 MHz at 15 uA
        - rests at every step
        - 6
      * - rate66
        - 66 MHz, 210 fF
        - standard (2, 3, 5 um, 4), 14.9 uA
        - 56.6 MHz
        - 1, 2, 4 cycles, rests
        - 8
      * - rate62
        - 62 MHz, 210 fF
        - standard, 13.44 uA
        - 53.1 MHz
        - 1, 1, 2 cycles, rests
        - 6
      * - rate58
        - 58 MHz, 210 fF
        - standard, 12.01 uA
        - 49.6 MHz
        - 1, 1, 1, 2 cycles
        - 4

   Only rate58 starts at ss_cold and 1.5 V with 40 fF, and it misses the rate row at ss_hot. rate66
   keeps 6.6 MHz above the row there and starts at every corner at 1.5 V with 20 fF, so it is the
   variant. The first alternative, which rodnic takes for its default targets because the standard
   topology needs 168.7 uA there, rests at ss_cold and 1.5 V with nothing added.

Headroom
   ``make headroom_lvt`` (run of 2026-12-25) gives the windows of the typed netlist at 14.9 uA. The
   overlap of the Y and X windows is open at every corner at its own supply, by 0.031 V at ss_hot and
   ss_hot_rlow and 0.047 V at ss_cold, where the earlier variant was closed by 0.095 V. At 1.5 V it is
   closed at ss_cold, ss_hot and ss_hot_rlow, by up to 0.060 V. The columns M3 and M4 are the margins
   Vds - Vdsat of the devices at the rest point. M4 keeps 1 mV at ss_cold and 1.62 V and is in triode
   by up to 0.043 V at 1.5 V at ss_cold, ss_hot and ss_hot_rlow. The edge-form M4 rule (Vsg(M2) +
   Vdsat(sink) - Vgs(n diode) - Vdsat(M4), the m4 rule column) is negative everywhere, so M4 stays
   saturated through the Vds of the bias sink, which rodnic's rest-point rule now credits. The bias
   source is out of saturation at ss_hot and ss_hot_rlow, by up to 0.031 V at 1.62 V and 0.058 V at
   1.5 V, and by less than 0.01 V at tt, ff_hot and ff_hot_rhigh at 1.5 V.

=============  =======  =====  =====  ==============  ==============  =======  =======  =======  ======  ======  ======  ======
corner         vdd (V)  Y      X      Y window        X window        overlap  M3 rule  M4 rule  source  sink    M3      M4
=============  =======  =====  =====  ==============  ==============  =======  =======  =======  ======  ======  ======  ======
tt             1.80     0.893  0.886  0.507 to 1.023  0.755 to 1.256  +0.268   +0.129   -0.319   +0.131  +0.385  +0.370  +0.131
tt             1.50     0.751  0.740  0.505 to 0.748  0.732 to 0.997  +0.016   +0.146   -0.298   -0.003  +0.246  +0.257  +0.008
ss_cold        1.62     0.764  0.761  0.699 to 0.807  0.760 to 0.952  +0.047   +0.071   -0.118   +0.043  +0.066  +0.191  +0.001
ss_cold        1.50     0.694  0.699  0.690 to 0.699  0.742 to 0.865  -0.042   +0.092   -0.109   +0.006  +0.004  +0.166  -0.043
ss_hot         1.62     0.856  0.841  0.490 to 0.825  0.794 to 1.093  +0.031   +0.130   -0.400   -0.031  +0.366  +0.252  +0.048
ss_hot         1.50     0.780  0.764  0.489 to 0.721  0.781 to 0.998  -0.059   +0.139   -0.388   -0.058  +0.291  +0.233  -0.016
ff_cold        1.98     0.878  0.884  0.488 to 1.237  0.728 to 1.451  +0.510   +0.130   -0.294   +0.359  +0.390  +0.567  +0.156
ff_cold        1.50     0.722  0.713  0.485 to 0.783  0.692 to 1.025  +0.091   +0.161   -0.261   +0.061  +0.237  +0.312  +0.021
ff_hot         1.98     0.952  0.959  0.291 to 1.240  0.783 to 1.558  +0.457   +0.168   -0.584   +0.288  +0.661  +0.599  +0.176
ff_hot         1.50     0.799  0.785  0.289 to 0.792  0.742 to 1.137  +0.050   +0.197   -0.545   -0.007  +0.510  +0.352  +0.043
ff_hot_low     1.62     0.842  0.834  0.290 to 0.901  0.755 to 1.239  +0.146   +0.190   -0.557   +0.058  +0.552  +0.405  +0.079
ss_hot_rlow    1.62     0.854  0.840  0.490 to 0.825  0.794 to 1.093  +0.031   +0.130   -0.400   -0.029  +0.364  +0.253  +0.046
ss_hot_rlow    1.50     0.778  0.764  0.489 to 0.721  0.781 to 0.997  -0.060   +0.139   -0.388   -0.057  +0.290  +0.234  -0.017
ff_cold_rhigh  1.98     0.876  0.882  0.488 to 1.237  0.728 to 1.451  +0.509   +0.130   -0.294   +0.362  +0.387  +0.569  +0.154
ff_cold_rhigh  1.50     0.722  0.712  0.485 to 0.783  0.692 to 1.025  +0.091   +0.161   -0.261   +0.061  +0.236  +0.313  +0.020
ff_hot_rhigh   1.98     0.951  0.958  0.291 to 1.240  0.784 to 1.558  +0.457   +0.168   -0.584   +0.289  +0.660  +0.600  +0.175
ff_hot_rhigh   1.50     0.800  0.786  0.289 to 0.792  0.742 to 1.137  +0.050   +0.197   -0.545   -0.008  +0.511  +0.352  +0.044
=============  =======  =====  =====  ==============  ==============  =======  =======  =======  ======  ======  ======  ======

Margin
   ``make margin_lvt`` (run of 2026-12-25, with 2 jobs) runs the extracted variant with 0, 10, 20, 40
   and 80 fF added on each of y, g1 and g2. Each entry is the largest added capacitance at which the
   cell still runs, with the rate at 0 fF in parentheses. The last column is start-up at 1.5 V, the
   largest capacitance within 20 cycles and the cycles at each step (662 is a rest through the
   window).

   =============  ==============  ==============  ==============  ==============  =====================
   corner         5 uA            15 uA           50 uA           15 uA, 1.5 V    start-up, 1.5 V
   =============  ==============  ==============  ==============  ==============  =====================
   tt             80 fF (39.2)    80 fF (71.8)    40 fF (160.3)   80 fF (69.0)    80 fF (1 1 1 1 2)
   ss_cold        80 fF (31.9)    80 fF (65.1)    none            20 fF (68.2)    20 fF (1 2 4 662 662)
   ss_hot         80 fF (31.0)    80 fF (56.9)    0 fF (167.4)    80 fF (57.1)    80 fF (1 1 1 1 1)
   ff_cold        80 fF (49.6)    80 fF (95.6)    80 fF (198.6)   80 fF (82.9)    80 fF (0 0 0 1 5)
   ff_hot         80 fF (54.7)    80 fF (94.9)    40 fF (197.3)   20 fF (89.3)    40 fF (1 1 1 2 662)
   ff_hot_low     80 fF (50.4)    40 fF (89.6)    0 fF (250.8)    20 fF (89.3)    40 fF (1 1 1 2 662)
   ss_hot_rlow    80 fF (38.6)    40 fF (70.6)    none            40 fF (73.5)    40 fF (1 1 1 1 662)
   ff_cold_rhigh  80 fF (42.2)    80 fF (81.1)    80 fF (168.7)   80 fF (67.1)    80 fF (0 0 0 0 0)
   ff_hot_rhigh   80 fF (47.6)    80 fF (81.1)    80 fF (163.1)   80 fF (72.1)    80 fF (0 0 0 1 1)
   =============  ==============  ==============  ==============  ==============  =====================

   The aim of 40 fF holds at 5 and 15 uA at every corner. At 50 uA the variant is dead at ss_cold and
   ss_hot_rlow and holds no added capacitance at ss_hot and ff_hot_low. At 1.5 V it holds 20 fF at
   ss_cold, for both the rate and start-up, and 20 fF for the rate at ff_hot and ff_hot_low. The
   table judges oscillation, not the rate row: with 40 fF the cell runs at 47.8 MHz at ss_hot (design
   review, row 87).

Monte Carlo
   Start-up with mismatch, 30 samples with signoff's own seeds at each corner, on the extracted layout
   (sign-off run of 2026-12-25):

   ===========  =======  ================  ===============================
   corner       samples  start-up cycles   row
   ===========  =======  ================  ===============================
   tt           30       0 in every one    startup_mc
   ss_cold      30       0 to 2            startup_mc_corners
   ss_hot       30       0 to 1            startup_mc_corners
   ff_cold      30       0 in every one    startup_mc_corners
   ff_hot       30       0 in every one    startup_mc_corners
   ===========  =======  ================  ===============================

   The supply current over 30 samples at ff_hot is 220.7 uA to 247.2 uA (idd_mc_hot) and the rate
   sigma/mean at tt is 0.0364. A draw with seed 1226 rests in one sample of 30 at ss_cold and 1.62 V
   and in 15 of 30 at ss_cold and 1.5 V, and runs 51.3 MHz to 61.3 MHz at ss_hot (design review, row
   84), so start-up under mismatch at ss_cold holds with signoff's seeds but not with every seed.

Results
   ``signoff run signoff/nic_osc_lvt_sky130.toml`` on the extracted layout (run of 2026-12-25, and the
   clean-clone CI run at f99e5e4 with the same stretch figures) gives SIGNOFF PASS: DRC, LVS, extraction, the rebuilt views, both layout faults and the mirror fault pass,
   and these rows:

   .. list-table::
      :header-rows: 1

      * - row
        - worst figure
        - at
        - verdict
      * - rate
        - 56.6 MHz
        - ss_hot
        - met
      * - idd
        - 231.0 uA
        - ff_hot
        - met
      * - timing_cap
        - 213.6 fF
        - ff_cold
        - met
      * - startup
        - 1 cycle
        - ss_cold, ss_hot_rlow
        - met
      * - startup_mc
        - 0 cycles
        - tt
        - met
      * - startup_low_vdd
        - 1 cycle
        - tt, ss_cold, ss_hot and others
        - met
      * - area
        - 4769.9 um^2
        - layout
        - met
      * - model_rate
        - 7.75 % (66.01 MHz predicted, 71.55 MHz simulated)
        - tt
        - met
      * - model_idd
        - 2.72 % (146.3 uA predicted, 142.4 uA simulated)
        - tt
        - met
      * - startup_mc_corners (project)
        - 2 cycles
        - ss_cold
        - met
      * - rate_span (stretch)
        - void at ss_cold and ss_hot_rlow; 3.43 least of the others
        - ff_hot_rhigh
        - not measured
      * - rate_sigma (stretch)
        - 0.0364
        - tt, 30 samples
        - missed
      * - idd_mc_hot (stretch)
        - 247.2 uA
        - ff_hot
        - met

   The rates are 71.6 MHz at tt, 64.8 MHz at ss_cold, 95.2 MHz at ff_cold, 94.5 MHz at ff_hot,
   89.3 MHz at ff_hot_low, 70.3 MHz at ss_hot_rlow, 80.8 MHz at ff_cold_rhigh and 80.9 MHz at
   ff_hot_rhigh. The variant meets every binding row at every corner, where the pfet_01v8 cell does not
   run at ss_cold. The mirror fault (``tests/faults/mirror_ratio_lvt.patch``, the n Z diode at 32 units)
   rests at every corner and spec:startup catches it.

Supply
   ``make vdd_sweep`` (run of 2026-12-25) runs the extracted variant at tt at 1.5, 1.62, 1.74, 1.86 and
   1.98 V with the benches/sweep_sky130.toml deck. The rate is 69.06 MHz at 1.5 V and 74.75 MHz at
   1.98 V, a least-squares slope of 17.1 % of the mean rate per volt. The osc bench at 1.5 V gives
   69.05 MHz, within 0.014 % of the sweep's lowest point. The named cell rests at 1.5 V at tt, so its
   sweep is void.

Review
   A reviewer with no part in the change worked the sizing on its extracted netlist (design review,
   rows 82 to 88). Start-up at ss_cold and 1.5 V has less than 20 mV of supply margin and holds 20 fF,
   the output stack Vsg(mzp0) + Vds(M3) + Vsd(M4) + Vgs(mzn0) fills the supply there with M4 in triode,
   and rodnic's M4 rule, which places Y at vdd/2, reads +10.5 mV where the simulation gives -41.8 mV.
   Mismatch at ss_cold with another seed rests in one sample of 30. Leakage of pfet_01v8_lvt at ff_hot
   costs current and rate span but no row. These stay on ``signoff/pending`` with their figures.

sg13g2 schematic before layout
------------------------------

The sg13g2 cell is not drawn yet. ``make sg13g2_ss_cold`` netlists rodnic's default sg13g2 sizing
(``rodnic size --kit sg13g2 --best``, second alternative topology, 21.56 uA, bodies on the gates) with
the kit's xschemrc, adds rodnic's well junctions inside the cell (13.2 fF on g2 and 11.1 fF on nd3) and
runs ``benches/schematic_sg13g2.toml``, which shares the sky130 osc and startup decks. Runs of
2026-12-26 on that schematic, with ``signoff sim benches/schematic_sg13g2.toml osc startup --schematic
--samples 0``:

=========  ==========  ========  =============  ===================
corner     rate (MHz)  idd (uA)  start-up       start-up at 1.0 V
=========  ==========  ========  =============  ===================
tt         141.41      137.71    1 cycle        void (1 full cycle)
ss_cold    void        void      rests          rests
ss_hot     void        void      void           rests
ff_cold    153.45      156.56    1 cycle        rests
ff_hot     152.03      182.73    0 cycles       0 cycles
=========  ==========  ========  =============  ===================

The cell meets the rate row of 100 MHz at tt and the ff corners, where rodnic predicts 150 MHz for the
extracted cell, and does not oscillate at ss_cold (1.08 V) or ss_hot. rodnic's own shortfall list
takes ss_cold at 1.08 V to rest, with the headroom overlap and the M4 rule short there. The attempts
that the sg13g2 rows ask for, and the layout, are not built (``nic_osc_sg13g2:cell``).

Sign-off results
----------------

The figures below are from ``signoff run signoff/nic_osc_sky130.toml`` on the extracted layout of the
repaired cell (run of 2026-12-26 at ee5801a on this machine), at the five corners of the
specification, the four crossing corners and the six crossings where the previous cell rested:
tt_cold (tt, 1.8 V, -40 C), ss_cold_nom (ss, 1.8 V, -40 C), ss_room_low (ss, 1.62 V, 27 C),
ff_cold_low (ff, 1.62 V, -40 C), ss_zero (ss, 1.8 V, 0 C) and ss_room (ss, 1.8 V, 27 C), typical R and
C at each. The project rows rate_ff_cold_low and startup_ff_cold_low, at ff, 1.62 V, -40 C with low
and with high R and C, are from the signoff run of 2026-12-26 on the same cell that added them. The
verdict is SIGNOFF OPEN: DRC, LVS, extraction, the rebuilt views, the lock and the four faults pass, and
every miss stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst figure
     - at
   * - rate
     - at least 50 MHz
     - rests; 52.6 MHz least of the others
     - ss_cold, ss_cold_nom, ss_room_low; ff_cold_low
   * - idd
     - at most 300 uA
     - void where the cell rests; 254.8 uA greatest of the others
     - ff_hot
   * - timing_cap
     - at least 200 fF
     - 237.7 fF
     - ff_cold (low capacitance)
   * - startup
     - at most 20 cycles
     - rests at ss_cold and ss_cold_nom, and runs 2 cycles at ss_room_low before it stops (void); 2
       cycles greatest of the others
     - ff_hot_low
   * - startup_mc
     - at most 20 cycles, 30 samples
     - 1 cycle
     - tt
   * - startup_low_vdd
     - at most 20 cycles at 1.5 V
     - rests at ten corners; 5 cycles greatest of the others
     - ff_hot, ff_hot_low
   * - area
     - at most 10000 um^2
     - 5565.7 um^2
     - layout
   * - model_rate
     - at most 25 %
     - 22.2 % (54.65 MHz predicted)
     - tt
   * - model_idd
     - at most 25 %
     - 11.7 % (117.5 uA predicted)
     - tt
   * - startup_mc_corners (project)
     - at most 20 cycles, 30 samples
     - 2 cycles
     - ff_cold (ss_hot and ff_hot too; ss_cold left out)
   * - startup_mc_ss_zero (project)
     - at most 20 cycles, 30 samples
     - rests in sample 14, the other 29 within 1 cycle
     - ss_zero
   * - iin_follows_ss_room (project)
     - rate ratio at least 1 over the decade
     - void, rests at 50 uA
     - ss_room
   * - rate_ff_cold_low (project)
     - at least 50 MHz
     - rests with low R and C; 49.72 MHz with high R and C
     - ff_cold and ff_cold_rhigh at 1.62 V
   * - startup_ff_cold_low (project)
     - at most 20 cycles
     - runs 1 cycle after the ramp and stops with low R and C (void); 1 cycle with high R and C
     - ff_cold and ff_cold_rhigh at 1.62 V
   * - idd_mc_hot (project, stretch)
     - at most 300 uA, 30 samples
     - 280.5 uA
     - ff_hot
   * - rate_span (stretch)
     - at least 3
     - void at nine corners; 4.34 least of the others
     - ff_cold
   * - rate_sigma (stretch)
     - at most 0.03
     - 0.0288 (seed 1)
     - tt, 30 samples

Rate and current from the osc bench, start-up at the corner supply and at 1.5 V, and the rate ratio
over the decade at each corner. "rests" is a run in which the cell never oscillates, and "void" at
ss_room_low a start-up that runs 2 cycles after the ramp and stops at its rest point.

===============  ==========  =========  ==========  ============  ==========
corner           rate (MHz)  idd (uA)   start-up    at 1.5 V      rate_span
===============  ==========  =========  ==========  ============  ==========
tt               70.24       133.04     1           rests         5.25
ss_cold          rests       void       rests       rests         void
ss_hot           53.17       118.13     1           1             void
ff_cold          92.65       163.69     0           rests         4.34
ff_hot           101.43      254.84     1           5             4.55
ff_hot_low       90.94       179.42     2           5             5.34
ss_hot_rlow      66.70       134.49     1           2             void
ff_cold_rhigh    81.23       154.44     0           rests         4.40
ff_hot_rhigh     86.80       239.34     0           2             4.53
tt_cold          60.02       100.57     1           rests         void
ss_cold_nom      rests       void       rests       rests         void
ss_room_low      rests       void       void        rests         void
ff_cold_low      52.59       92.07      1           rests         void
ss_zero          65.50       110.41     1           rests         void
ss_room          64.53       119.07     1           rests         void
===============  ==========  =========  ==========  ============  ==========

rate_span is void where the cell rests at 10 iin/3 (50 uA) or at iin. Against the previous cell
(70.17 MHz and 112.18 uA at tt, 58.2 MHz at ss_hot, 200.7 uA at ff_hot), the repaired cell runs at
tt_cold, ff_cold_low, ss_zero and ss_room, where the previous one rested, starts at 1.5 V at ss_hot and
ss_hot_rlow as well, and meets rate_sigma. It loses 5 MHz at ss_hot, takes 54 uA more at ff_hot and
20 % more area, and rodnic's rate prediction moves from 0.1 % to 22.2 % off, because rodnic's schematic
rate model puts the repaired cell's schematic 26.7 % under its simulated rate (rodnic, The sky130 cell
from rodnic). The mirror fault entry mirror_ratio_tt is still
caught (``make startup_tt``), and ``make nic_dc_tt`` gives -17.35 kOhm through zero current at tt,
with two operating points at +-0.5 uA within 0.03 %. ``make low_input`` runs osc at a third of the
design input current at ss_hot.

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
     - 1.4 s
     - 1.3 s
     - 1.4 s
   * - startup
     - 1.7 s
     - 1.7 s
     - 1.6 s

The longest run is a void start-up, 6.0 s at ss_hot and 1.5 V. The whole sign-off run took 1 min 6 s
on this machine with 8 cores. ``.ci/run`` on a clean clone with an empty HOME, held to 2 cores, took
50 min 21 s at commit 16c4f86, against 60 minutes for CI and the plan's aim of 45. There the sky130
configuration took 700 s in its spec stage (15 corners, with resting runs at 1.5 V and at 50 uA that
fill their windows, and start-up with mismatch at ss_zero) and 50 s in its faults, and the variant
311 s in its spec stage and 299 s in its faults. A clone at f99e5e4 took 35 min 56 s, with 295 s and
33 s for the sky130 configuration, 257 s and 227 s for the variant. The earlier figures follow. A clone at 85ad501 took 19 min 34 s. That run holds both configurations, the
rodnic tests, the kit table check, the three rodnic sizings and the cell's own, start-up at tt, osc at
iin/3 at ss_hot and the mirror fault test. The sky130 configuration took 362 s in its spec stage and
328 s in its faults, of which the two mirror fault entries take the most, and the variant 286 s in its
spec stage. A clone at a61988f, before the views, took 11 min 21 s. A clone at
89c1b22, before rodnic, took 11 min 39 s. An earlier clone at commit bf89919 took 7 min 16 s, and one at 07e1737 with the
pfet_01v8 cell alone 4 min 2 s.
