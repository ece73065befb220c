nic_osc on sky130
=================

``nic_osc`` is a current-controlled relaxation oscillator built around a negative impedance converter.
The converter is the modified Fabre-Normand translinear conveyor of CMOS Implementation of Low-power
Oscillators Based on the Modified Fabre-Normand Current Conveyor (section 2), with simple Z mirrors. The
translinear cell holds the n pair M1 (diode, source at Y) and M3 (source at X) on gate node g1, and the p
pair M2 (diode, source at Y) and M4 (source at X) on gate node g2. A pfet source feeds g1 and an nfet
sink drains g2, both mirrored from the ``iin`` diode, so X follows Y. The drain currents of M3 and M4 are
copied to Y by a simple pfet and a simple nfet mirror, and R runs from Y to the reference node ``ref``.
X therefore sees about -R, and with the grounded timing capacitor C it relaxes between the two turning
points of its characteristic. A second output of both Z mirrors drives its own node ``z2``, which feeds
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
     - control current into the bias diode, 12 uA nominal, 4 uA to 40 uA over the decade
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
     - m1 2, m3 2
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
     - m4 4
     - translinear p output
     - own well on x
   * - zmirror_p
     - pfet_01v8
     - 5 / 0.15
     - mzp0 4, mzp1 4, mzp2 4
     - diode on M3's drain, outputs to y and z2
     - well on vdd
   * - zmirror_n
     - nfet_01v8
     - 5 / 0.15
     - mzn0 2, mzn1 2, mzn2 2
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
   The MIM capacitance is C = Ca (W + dW)(L + dW) + 2 Cp (W + L + 2 dW), with the kit's coefficients
   at the low capacitance corner (Ca = 1.778 fF/um^2, Cp = 0.03 fF/um, dW = 0.0205 um). C must hold
   1.05 x 200 fF = 210 fF there. An 11 um square gives 217.3 fF at cap low, 249.2 fF typical
   (Ca = 2.00, Cp = 0.19, dW = -0.025) and 281.8 fF at cap high (Ca = 2.231, Cp = 0.35, dW = -0.0705).

Bias
   The iin diode mb0 and the two bias paths are 1:1 mirrors of equal units, so the translinear bias
   is Ib = iin = 12 uA. L = 0.5 um keeps the mirror error at the different drain voltages of mb0, mb1
   and mb4 small. W = 16 um per nfet device (4 units of 4 um) keeps the nfets below 3 uA/um at the
   top of the decade (40 uA), where a narrower bias stopped the cell in a scratch run.

Translinear cell
   M1 and M3 are equal (2 units of 5/0.15) and so are M2 and M4 (4 units of 5/0.15, twice the n width
   for the lower hole mobility). With X at Y the loop Vgs(M1) + Vsg(M2) = Vgs(M3) + Vsg(M4) gives I3 =
   I4 = Ib at equal drain voltages. The drains of M3 and M4 sit one Z diode from the rails, far below
   the Vds of the diodes M1 and M2, so drain-induced barrier lowering at L = 0.15 um halves the output
   current (2 x 2.57 uA against 10.65 uA in M1 at tt). The halving is accepted at this step because it
   halves the Z current in the supply too.

Saturation inequalities
   M3 stays saturated while Vgs(M1) >= Vsg(p diode) + Vdsat(M3), and M4 while Vsg(M2) >= Vgs(n diode)
   + Vdsat(M4). M1 runs at four times the current density of the p Z diode (Ib in 10 um against
   Ib/2 in 20 um), which adds n Ut ln 4, about 47 mV at tt, to the first margin against the higher p
   threshold. Both margins are in the headroom table.

Resistor and reference
   R = 2 units of 10 kOhm from y to ``ref``. ``ref`` is the tap of two 4-unit strings (40 kOhm each)
   from vdd to vss, so it sits at vdd/2 with a Thevenin resistance of 20 kOhm, and the NIC sees
   R_eff = 40 kOhm at tt. The divider draws vdd / 80 kOhm = 22.5 uA at tt.

Negative resistance
   X sees -R_eff where the loop gain G R_eff exceeds 1, with G = 2 gm(M3 unit) + 4 gm(M4 unit) the
   transconductance from X to the Z current. From the rest points of the headroom table (tt, 1.8 V,
   12 uA) G = 2 x 59.1 + 4 x 19.8 = 197 uS and G R_eff = 7.9. At the bottom of the decade (4 uA) at
   ss_hot G = 2 x 25.9 + 4 x 9.4 = 89 uS and G R_eff = 3.6 with R_eff at its tt value. At ss_cold
   (1.62 V, 12 uA) G = 2 x 5.8 + 4 x 1.9 = 19 uS and G R_eff = 0.77, so the cell has no negative
   resistance there and cannot oscillate.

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
``make headroom`` (``benches/headroom.py`` on the netlist typed from the sizing dict), run RUN_HEADROOM.

HEADROOM_TABLE

The Y window is open at tt 1.8 V, at ss_hot at both supplies, at ff_cold 1.98 V and at ff_hot at both
supplies. It is closed at tt 1.5 V, at ss_cold at both supplies and at ff_cold 1.5 V. At ss_cold the p
source-gate voltages at -40 C push the lower Y edge above the upper one by 0.11 V at 1.62 V, the bias
source and sink leave saturation, the bias collapses to 2 uA in M1 and M3 falls into triode. That is the
latch of the architecture's quick runs. At the hot corners the lower thresholds open the window, but the
M4 inequality is negative there, so M4 stays saturated only through the Vds of the bias sink.

Runs at ss_cold
---------------

SS_COLD_RUNS

Sign-off results
----------------

SIGNOFF_RESULTS

Run times
---------

RUN_TIMES
