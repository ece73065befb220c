rodnic
======

rodnic sizes ``nic_osc`` from a target rate, a timing capacitance, a supply and a kit. It reads the kit's
device and passive data from tables swept once with ngspice, works the sizing equations of the cell in
a fixed order, checks the result at every corner of the specification and at the start-up supply, and
writes the log of every equation, the predicted rate and current at tt, the sizing dict, the xschem
schematic and symbol, the operating point of the benches and the list of shortfalls. It is a Tcl 8.6
program, ``rodnic/rodnic``, run from the project's root.

::

    rodnic/rodnic size [--kit sky130|sg13g2] [--rate HZ] [--cap F] [--vdd V] [--bias iin|rbias]
                       [--pfet std|lvt] [--nfet std|lvt] [--body source|gate|isolated] [--best] [--out DIR]
    rodnic/rodnic check --sizing FILE --iin A [--vdd V] --out DIR
    rodnic/rodnic views --sizing FILE --out DIR
    rodnic/rodnic dc --sizing FILE --iin A [--vdd V] [--corner NAME|all] --out DIR

``check`` applies the same equations and checks to an existing sizing dict at a given input current,
and writes the log, prediction and shortfalls of that dict. It is how the first sky130 cell is
compared with rodnic below. ``views`` writes the schematic and symbol of a sizing dict, which is how
the build and the mirror fault turn a dict into a netlist. ``dc`` predicts the DC characteristic at X
(DC characteristic below).

Options
-------

.. list-table::
   :header-rows: 1

   * - option
     - meaning
     - default
   * - --kit
     - sky130 or sg13g2
     - sky130
   * - --rate
     - target rate at tt in Hz
     - 75e6 on sky130, 150e6 on sg13g2
   * - --cap
     - timing capacitance at the kit's low capacitance corner, in F; the capacitor is sized for the
       larger of it and 1.05 times the specification's 200 fF
     - 210e-15
   * - --vdd
     - nominal supply in V, from 1.5 V to 1.8 V on sky130 and 1.0 V to 1.2 V on sg13g2
     - 1.8 or 1.2
   * - --bias
     - iin (control current) or rbias (R_bias from vdd into the iin diode)
     - iin
   * - --pfet
     - std, or lvt on sky130 for the low-threshold variant (pfet_01v8_lvt)
     - std
   * - --nfet
     - std, or lvt on sky130 for nfet_01v8_lvt in the translinear pair and the n Z mirror; the bias
       mirrors and the buffer keep nfet_01v8
     - std
   * - --body
     - source, or gate for the dynamic-threshold connection of the translinear pair and both Z mirrors
       (Bodies on the gates), or isolated (sky130) for M1 and M3 in isolated p-wells of a deep n-well,
       each body on its own source, with the p pair at twice its units (u2 = 4)
     - source on sky130, gate on sg13g2
   * - --best
     - write the sizing even when the tt target falls short
     - off
   * - --out
     - output folder
     - build/KIT, build/sky130_lvt for lvt

The corner supplies scale with ``--vdd`` (0.9 and 1.1 times nominal). The supply range runs from the
start-up row's supply to the nominal rating of the kit's core devices.

Outputs and exit codes
----------------------

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - nic_osc.log
     - every equation with its inputs and result, numbered in the order evaluated, then the least margin
       of each check with its corner, then the shortfalls
   * - nic_osc.pred
     - ``rate_mhz``, ``idd_ua``, ``rate_sigma`` (sigma/mean) and ``iin_ua`` at tt, as ``name = value``
   * - operating.spice
     - ``.param iin_nom`` and ``.param rate_pred`` for the benches, the prediction's rounded figures
   * - sizing.tcl
     - the sizing dict read by the layout generator (``size`` only)
   * - nic_osc.sch, nic_osc.sym
     - xschem schematic and symbol with the kit's device symbols (``size`` and ``views``)
   * - nic_dc.pred
     - the DC characteristic at each corner (``dc`` only)
   * - shortfall.txt
     - one line per shortfall: row, corner, supply, margin and unit; absent when there is none

.. list-table::
   :header-rows: 1

   * - exit
     - cause
     - output folder
   * - 0
     - sized; corner shortfalls, if any, are in shortfall.txt
     - written
   * - 1
     - a shortfall at the tt target (tt at the nominal supply), named on one line; with ``--best`` the
       sizing is written and the exit is 0. Also no sizing at all: no bias current that gives the rate
       at tt, or a cell that rests at tt at every bias current tried, or a table lookup refused on the
       way, named on one line whatever ``--best`` says
     - nothing written
   * - 2
     - bad input: unknown kit (``nokit``), missing, empty, zero, negative or non-numeric rate or
       capacitance, capacitance below the kit's smallest capacitor unit, supply outside the range,
       unknown option or command, lvt on sg13g2, a missing or garbled sizing file, a sizing of a kit
       without schematic symbols or with a transistor model of neither polarity
     - nothing written

``make sizing`` (part of ``make test``) runs the default targets with ``--best`` for sky130, the
low-threshold variant and sg13g2 into build/rodnic/sky130, build/rodnic/sky130_lvt and
build/rodnic/sg13g2. The shortfall.txt files there are the ones cited by ``signoff/pending``. The sky130
cell itself is sized without ``--best`` into build/sky130 (Schematic and netlist).

Kit tables
----------

``rodnic/kits/sweep.tcl KIT [JOBS] [TABLE]`` writes ``rodnic/kits/sky130.tcl`` and
``rodnic/kits/sg13g2.tcl``, which say in their first line that they are generated. Its run folder is
build/kits/KIT, with at most JOBS ngspice runs at once. ``make kits`` rebuilds both tables, and
``make kits_check`` (in ``make test``) rebuilds them into build/kits and fails if they differ from the
committed ones.

.. list-table::
   :header-rows: 1

   * - kit
     - devices
     - L (um)
     - Vsb (V)
     - Vgs (V)
     - fixed Vds (V)
   * - sky130
     - nfet_01v8, nfet_01v8_lvt
     - 0.15, 0.25, 0.5, 1
     - -0.6, -0.4, -0.2, then 0 to 1.8 by 0.3, and 2.0
     - 0.05 to 2.0 by 0.05
     - 0.05, 0.1, 0.2, 0.4, 0.8, 1.4, 2.0
   * - sky130
     - pfet_01v8
     - 0.15, 0.25, 0.5, 1
     - -0.6, -0.4, -0.2, then 0 to 0.9 by 0.3
     - 0.05 to 2.0 by 0.05
     - the same
   * - sky130
     - pfet_01v8_lvt
     - 0.35, 0.5, 1
     - -0.6, -0.4, -0.2, then 0 to 0.9 by 0.3
     - 0.05 to 2.0 by 0.05
     - the same
   * - sg13g2
     - sg13_lv_nmos
     - 0.13, 0.25, 0.5, 1
     - -0.6 to 1.2 by 0.2, and 1.35
     - 0.05 to 1.35 by 0.05
     - 0.05, 0.1, 0.2, 0.4, 0.8, 1.35
   * - sg13g2
     - sg13_lv_pmos
     - 0.13, 0.25, 0.5, 1
     - -0.6 to 0.6 by 0.2
     - 0.05 to 1.35 by 0.05
     - the same

The lengths of nfet_01v8_lvt are those whose bins hold W = 5 um. A negative Vsb forward-biases the
source junction, as a body tied to its gate does by up to one Vgs.

Each device is swept at tt, ss and ff and at -40, 27 and 125 C as a diode-connected unit of W = 5 um,
body on the ground node and source at Vsb, with Vgs swept in one DC run. The table holds, per point, the
current density j (A/um), gm/Id (1/V), the model's Vdsat, the current density at each fixed Vds, which
the rest point of M3 and M4 and the output conductance of the Z mirrors need, and three capacitances
per unit width (F/um) from AC runs at 1 MHz at each Vgs of the grid, one unit per run at the same bias
with a 1 V AC source in series with one terminal: cgg from the gate current with the source in series
with the gate, csb and cdb from the body current with it in series with the source or the drain. The
operating-point cgg of the models, which the tables held before, leaves out the overlap and fringe
parts: on sg13g2 it is 0.40 fF for a 5/0.13 um sg13_lv_nmos at ss, -40 C and 100 nA/um against 6.48 fF
from the AC runs. On sky130 the units carry the diffusion geometry of rodnic's schematic symbols at
W = 5 um (ad = as = 1.45 um^2, pd = ps = 10.58 um), which the junction terms depend on; the sg13g2
devices compute theirs. Between grid points j is interpolated log-linearly and the other quantities
linearly in Vgs, Vsb and Vds, with the diode point (Vds = Vgs) taken as one more Vds sample. Below the
first fixed Vds the current falls linearly to zero at Vds = 0, as in triode. The fixed-Vds currents
reach further down, to Vgs = -0.2 V (``vgs_fixed``), because at a turning point of the DC characteristic
M3 or M4 can conduct with its gate below 0.05 V (pfet_01v8_lvt at about 0.03 V in the variant); there a
current is taken from the fixed-Vds samples alone. In ``dc`` a diode below the first grid point falls
linearly to zero current at 0 V, where its Vds is zero too, and a Z output below it keeps the ratio to
its diode that it has there. L and temperature are taken on the grid only.

Every lookup refuses a point outside its table with a message that names the quantity and the range,
in the sizing and in ``dc`` alike: Vgs, Vsb, Vds, L, temperature, process, a density past the ends of a
column and a well's reverse voltage. No lookup falls back to another column or extrapolates. Two bracket
searches step past the tables on their way: the rest point of M3 and M4 in the sizing, and the solver
of ``dc`` (DC characteristic below). There the lookups only give the side of the table, and the point
found is evaluated again with every lookup strict, which refuses it if it lies outside.

Capacitance per unit width at ss, -40 C, Vsb = 0 and 100 nA/um, L at the least of the table, old
(operating-point cgg, and the 0.6 fF/um that rodnic took for every bias drain) and new (``make kits``
of this change):

.. list-table::
   :header-rows: 1

   * - device
     - Vgs (V)
     - cgg old (fF/um)
     - cgg new (fF/um)
     - csb (fF/um)
     - cdb (fF/um)
   * - nfet_01v8, L 0.15
     - 0.636
     - 0.610
     - 1.106
     - 0.862
     - 0.558
   * - nfet_01v8_lvt, L 0.15
     - 0.567
     - none
     - 1.117
     - 0.708
     - 0.466
   * - pfet_01v8, L 0.15
     - 0.845
     - 0.825
     - 0.990
     - 0.791
     - 0.407
   * - pfet_01v8_lvt, L 0.35
     - 0.497
     - 0.872
     - 0.892
     - 0.610
     - 0.469
   * - sg13_lv_nmos, L 0.13
     - 0.431
     - 0.085
     - 1.296
     - 0.416
     - 0.361
   * - sg13_lv_pmos, L 0.13
     - 0.466
     - 0.145
     - 1.126
     - 0.385
     - 0.327

Each table also gives the junction capacitance of the two wells that a body tied to its gate puts on
that gate: the n-well to the substrate and the isolated p-well to its deep n-well (sky130,
``sky130_fd_pr__model__parasitic__diode_ps2nw`` and ``__diode_pw2dn``) or to its n buried layer
(sg13g2, ``ddnwpsub`` and ``dpwdnw``). Each is fitted as C = Ca A + Cp P + C0 on drawn squares of 5, 10
and 20 um, at every process and temperature and at reverse voltages from 0 to 2.0 V (sky130) or
1.35 V (sg13g2), and looked up linearly between them (``kits::well``). On sg13g2 the isolated p-well's
perimeter term is negative, because the kit's device takes its inner junction inside the drawn box.

The sweep takes 236 s for sky130 and 40.7 s for sg13g2 with two ngspice runs at once, with other runs
on the machine; the tables are 6.6 MB and 2.2 MB.

The mismatch slopes come from one Monte Carlo deck per device with the kit's mismatch models (sky130
section ``tt_mm``, sg13g2 ``mos_tt_mismatch``, seed 1): 40 units of 5/0.5 um at 100 nA/um give Avt from
the spread of Vgs, and 40 units at Vgs = 1.2 V (sky130) or 0.9 V (sg13g2) give Abeta from the spread of
the current less its threshold part. On sky130 the current spread at 1.2 V is smaller than the threshold
part, so Abeta reads 0 there. The capacitor coefficients are fitted as C = Ca W L + Cp 2 (W + L) + C0
on squares of 5, 10 and 20 um simulated at 1 MHz, and the resistor as R = R_length L + R_end on
strings of 5, 10 and 20 um, at the typical, low and high passive corners and at each temperature.

.. list-table::
   :header-rows: 1

   * - kit
     - Avt nfet (mV um)
     - Avt pfet (mV um)
     - Ca low / typical / high (fF/um^2)
     - R_length at 27 C (Ohm/um)
   * - sky130
     - 6.10
     - 9.22 (lvt 13.9)
     - 1.778 / 2.000 / 2.231
     - 971.6 (res_high_po, 0.35 um)
   * - sg13g2
     - 5.84
     - 3.49
     - 1.350 / 1.500 / 1.650
     - 507.8 (rppd, 0.5 um)

Sizing
------

The standard topology is that of the signed-off sky130 cell (nic_osc on sky130, Sizing): pair units of
5 um at the device's least L in the table, M1 one unit, M3 = A M1, M2 two units, M4 = A M2 in two
wells, with A = 2, Z mirrors of gain k = 3 into Y with a 1:1 second output to z2, and a reference
divider of four 10 kOhm segments on each side. The steps are logged in this order.

Timing capacitor
   The least square on a 0.1 um grid whose capacitance at the low corner is at least ``--cap``.

Resistors
   The segment length that gives 10 kOhm at tt and 27 C, on a 0.1 um grid. R is a string of two
   segments from Y to ref, and the reference divider has four segments on each side, so
   R_eff = R_seg (2 + 4 / 2) at Y.

Bias current
   The current ib at which the predicted tt rate equals the target, found by secant steps on log rate.
   The bias mirrors are units of 4 um (n) and 8 um (p) at L = 0.5 um, as many as keep the nfets near
   3 uA/um at the top of the decade (10 ib / 3). Their count and ib are solved together. mb2 copies mb0
   at its own drain voltage, vdd - Vsg(mb3), and mb3's Vsg is taken at mb2's current (bisection in log
   current), because on sg13g2 mb2 gives 1.45 to 1.5 ib there. The source mb4 is driven from that Vsg.

Z diodes
   The smallest p and n Z diodes, in units of M3 and of M1, that keep both saturation rules at tt; if
   none does, the one with the largest worst margin. Their outputs are k times the diode.

R_bias
   With ``--bias rbias``, (vdd - Vgs(mb0)) / ib rounded down to whole segments, so the current at tt is
   not below ib.

Buffer
   Two inverters, n 0.5 um and p 1 um on sky130 (0.3 and 0.6 um on sg13g2), the second twice the first.

Where the standard topology falls short at tt and the nominal supply on the headroom, a saturation
rule or the current, rodnic sizes three alternatives with lower gains, a divider of eight segments a side
and narrower units, which relieve those checks, and takes the one that meets every tt check with the
largest least voltage margin (the smallest of the headroom overlap
and the two saturation rules). Where none meets tt, the standard one is kept with its shortfalls. An
alternative that cannot be sized is logged with its reason. The log lists every topology tried.

.. list-table::
   :header-rows: 1

   * - topology
     - A
     - k
     - unit W
     - divider segments a side
   * - standard
     - 2
     - 3
     - 5 um
     - 4
   * - first alternative
     - 1
     - 2
     - 5 um
     - 8
   * - second alternative
     - 1
     - 2
     - 3 um
     - 8
   * - third alternative
     - 1
     - 2
     - 2 um
     - 8

The choice looks at tt alone, so an alternative that meets tt can fall shorter at a corner than the
standard topology (design review, row 74).

Bodies on the gates
~~~~~~~~~~~~~~~~~~~

With ``--body gate`` M1 and M3 share one isolated p-well on g1, M2 and M4 one n-well on g2, the p Z
mirror sits in an n-well on nd3 and the n Z mirror in an isolated p-well on nd4. Each source junction of
those devices is forward-biased by the device's own Vgs, which lowers the threshold. rodnic looks such a
device up in a table of its own (DEVICE@gate, built when the kit is loaded) that holds, at each grid
Vgs, the kit table at Vsb = -Vgs, with gm/Id from the slope of that diode column, because the body moves
with the gate. The table ends at the most forward Vsb column, -0.6 V, and refuses any Vgs above 0.6 V,
so the connection cannot be used where a loop device needs more (every sky130 sizing). The forward
junction current is left out of the model, because it stays below 1 % of the device current at
Vgs below 0.55 V (the plan, Headroom).

.. list-table::
   :header-rows: 1

   * - node
     - junction added to the node
   * - g1
     - csb1 W1 + (csb3 + cdb3) W3 at Vsb = -Vgs, and the isolated p-well to the buried layer at vdd - V(g1)
   * - g2
     - csb2 W2 + (csb4 + cdb4) W4, and the n-well to the substrate at V(g2)
   * - nd3, nd4
     - the source junctions of the Z mirror and its well; the output drains couple the node to Y
       (stability check only)

Each well is estimated as a row of its units: length units (L + 0.5 um) + 0.5 um + 2 e, width
W + 2 e + 0.8 um for the tap, with the well enclosure e of 0.31 um on sg13g2 and 0.18 um on sky130. The
kit's well tables (Kit tables) give its capacitance at the rest voltage of the node. The junctions enter
c_g1 and c_g2, so the flip time, and the capacitance matrix of the stability check, where the source
and drain junctions couple X, Y and nd3 or nd4 to the gate node instead of to ground.

The schematic ties each body to its gate node and ties the dummies of each group to its well. On
sg13g2 each isolated p-well is the kit's isolbox (isosub on the node, its n ring and buried layer on
vdd, the substrate on vss) at the estimated p-well plus 2.1 um, because the kit's LVS deck extracts that
device. The n-wells, and every sky130 well, have no kit device that the LVS deck knows, so rodnic writes
their capacitance at tt into junctions.spice and the accuracy harness adds them inside the cell and
names them in its table. The signed-off benches do not add them (design review, row 72).

Rest point and checks
---------------------

At each corner and at the start-up supply rodnic puts X and Y at vdd / 2, where the equal divider holds
ref, M1 and the source at mb2's current (Bias current) and M2 at ib. M1's body is on vss, so its Vsb is
vdd / 2 (0 with ``--body isolated`` or ``--body gate``); M2, M4 and the Z diodes have their bodies on their sources (on their gates with ``--body gate``). The rest current of M3 and M4 solves the translinear loop
Vgs(M1) + Vsg(M2) = Vgs(M3) + Vsg(M4) with the drain voltages that the Z diodes leave them,
Vds(M3) = vdd - Vsg(p Z diode) - vdd / 2 and Vsd(M4) = vdd / 2 - Vgs(n Z diode). At the sky130 tt rest
point this gives 11.6 uA in M3 against 2 ib = 30 uA for equal drain voltages, the loss to drain-induced
barrier lowering that the sizing document describes.

.. list-table::
   :header-rows: 1

   * - check
     - figure and limit
     - where
   * - headroom
     - overlap of the Y window (Vsg(M2) + Vdsat(sink) to vdd - Vgs(M1) - Vdsat(source)) and the X window
       (Vgs(n Z diode) + Vdsat(M4) to vdd - Vsg(p Z diode) - Vdsat(M3)), at least 0 V
     - every corner and the start-up supply
   * - saturation_m3
     - Vgs(M1) + Vdsat(source) - Vsg(p Z diode) - Vdsat(M3) = x_high - y_high, at least 0 V, so that M3
       stays saturated while the source does
     - every corner and the start-up supply
   * - saturation_m4
     - Vsd(M4) - Vdsat(M4) at the rest point, with Vsd(M4) = Vsg(M2) + Vds(sink) - Vgs(n Z diode) and
       Vds(sink) = vdd / 2 - Vsg(M2), at least 0 V. The sink's Vds makes up what Vsg(M2) lacks, which the
       edge form y_low - x_low did not credit, so cells that start were judged short (design review,
       rows 39 and 83)
     - every corner and the start-up supply
   * - rest
     - a corner whose DC characteristic has no two turning points, or whose rest point is stable, is
       taken to rest and listed
     - every corner at its own supply
   * - gm_r
     - k_eff R_load (gm3 + gm4) at the rest current of ib / 3, at least 2. R_load is R_eff in parallel
       with the output conductance of the Z outputs into Y at Vds = vdd / 2, and k_eff is k times their
       mean output-to-diode current ratio there. Where M3 or M4 is in triode at that rest point, gm R is
       not credited (taken as 0)
     - every corner and the start-up supply
   * - slew
     - the flip time max(c_g1, c_g2) (vdd / 2) / ib, at most a quarter period at the rate row's limit
     - every corner
   * - ft_pair_n, ft_pair_p, ft_zmirror_p, ft_zmirror_n
     - gm / (2 pi cgg) of M3, M4 and the Z diodes at their rest density, at least 10 times the larger of
       the predicted rate and the rate row's limit
     - every corner
   * - rate, idd
     - predicted rate at least the target, predicted current at most 150 uA
     - tt
   * - timing_cap
     - C at the low capacitance corner at least 1.05 x 200 fF
     - low corner
   * - rate_sigma
     - predicted sigma/mean at most 0.03 (stretch row, listed but never stops the sizing)
     - tt

A corner other than tt at the nominal supply at which a lookup leaves the tables (a Vgs past 0.6 V with
``--body gate``, a density past the grid) is logged with the refusal and listed as the shortfall
``tables`` of that corner, so that the other corners are still judged. At tt the refusal stops rodnic.

The regime is logged for every corner. The cell is bias-limited when k_eff R_load ib / 3 is larger
than the span of X at ib / 3, because Y then leaves its window before X crosses its span, and the slope
of X is set by the bias current. Otherwise R and C set it. With the Z outputs loading Y (R_load
14.3 kOhm against R_eff 40 kOhm at tt) the default sky130 sizing is RC-limited at the bottom of the
decade at tt and 1.8 V, where Y moves 0.28 V against a 0.39 V span of X. The schematic of the
signed-off cell runs at 45.7 MHz at 5 uA, more than twice the bias-limited estimate, which fits a rate
set by R and C there. The plan asks for the bias-limited regime over the whole decade, so this is an
open finding (design review, row 48). The plan's RC estimate 1/(3.1 R C) is not used,
because in the signed-off cell Y clips at its window edges and R does not time the swing: the estimate
gives 24 MHz for a cell that runs at 70.5 MHz.

Every check holds ib at its nominal value. Where the headroom overlap is negative the bias source or
sink leaves saturation in the circuit and the current falls until the stack fits, so the rest point,
gm R and rate that rodnic logs there are those of a cell that cannot exist. At ss_cold and 15 uA the
headroom bench gives k G R_eff = 1.9 for the signed-off cell (nic_osc on sky130, Negative resistance),
with M3 in triode, while rodnic logs 12.9 at a third of that current with its bias current held. The
headroom shortfall is the figure that counts at such a point.

gm_r is smallest at the cold corners in rodnic's figures, not at the hot ones. In weak inversion gm/Id
does fall with temperature, but the rest current of M3 and M4 falls faster at -40 C, where the Z
diodes leave M3 and M4 less drain voltage. At ss_cold M3 is in triode at the rest point and gm R is
not credited.

Prediction
----------

The cell relaxes between the two turning points of its DC characteristic at X, the curve that ``dc``
computes (DC characteristic below). At each corner rodnic solves that curve outward from zero current
in steps of ib / 10 on each side, until it has passed each turn by four steps, and places each turn by
three successive parabolic steps on the extreme sample and its neighbours, each step solved and added
to the samples. The turn on the negative side is (I_a, V_a) and the other (I_b, V_b), and r_a and r_b
are the slopes of the branches beyond them over 0.2 ib, read off the samples by linear interpolation.
After each jump X lies on the far branch at the voltage of the turn it left, and settles along that
branch towards its zero-current voltage with the time constant (C + C_x) r, until it reaches the other
turn. Each jump takes the time that the bias current needs to slew g1 or g2 by half the supply:

   t_a = (C + C_x) r_a ln(1 + (V_a - V_b) / (r_a |I_a|)),  t_b likewise

   rate = 1 / (t_a + t_b + 2 t_flip),  t_flip = max(c_g1, c_g2) (vdd / 2) / ib

Where the characteristic has no two turns inside the tables, or a branch leaves them within 0.2 ib of
its turn, rodnic takes the cell to rest at that corner and its rate to be zero. It also takes the cell
to rest where its rest point is stable. The currents into X, Y, g1, g2, nd3 and nd4 are differentiated
at the DC rest point into a conductance matrix J, the capacitances of those nodes form C (2/3 of each
device's cgg between its gate and source, the rest of cgg, the drain junctions, the source junctions
of M1 and M3 and the timing capacitor to ground), and the rest point is stable when the Routh array of
det(s C - J) has no sign change. A negative slope at X is not enough for oscillation, because the
poles of the gate and Z-mirror nodes turn the negative resistance with frequency. ``bias_for_rate``
counts a resting cell as past the target, and where the target lies beyond the fastest running
current it takes that current and lists the rate shortfall. C_x is 2/3 of the gate
capacitance of M3 and M4, their source junctions (csb) and 0.2 fF per um of their width for wiring. c_g1
and c_g2 hold the gate capacitance of the pair devices on each node, the drain junction (cdb) of the
bias source or sink, and the same wiring term. All three capacitances are the AC figures of the kit
tables. The swing V_a - V_b is where the turning points of the characteristic bind, which is before the
saturation edges of the headroom window wherever the bias source or sink leaves saturation first.

The prediction names what it predicts. ``schematic_rate_mhz`` and ``schematic_idd_ua`` are the above.
``rate_mhz`` and ``idd_ua``, which the model rows compare with the extracted cell, add the routing of the
layout: 50 fF on X (c_route_x) and 22 fF on each of g1 and g2 (c_route_gate). These are the wiring
capacitances that the extraction of the signed-off sky130 cell gives those nets (x 50.1 fF, g1 23.2 fF,
g2 21.9 fF, and y 34.0 fF, nd3 25.1 fF, nd4 19.8 fF and z2 23.6 fF, which the model does not use), so the
model rows of that cell do not test the routing estimate. The extracted targets of the accuracy study
do. sg13g2 takes the same figures until its generator exists.

The supply current is the input current, the bias branches at their own drain voltages, the divider,
the p Z mirror and the buffer:

   idd = ib + I(mb2) + I(mb4) + vdd / (8 R_seg) + (2 + k) I3_mean + (C_buffer + C_load) vdd rate

I(mb2) is mb2 at the Vgs of mb0 and Vds = vdd - Vsg(mb3). I(mb4) is the bias source at the Vsg of mb3
with its drain on g1 at the DC rest point, the current that M1 carries there. Both Z mirrors conduct all
the time, so the p Z diode and its two outputs carry 2 + k times M3's mean current,
I3_mean = (t_a I3(turn a) + t_b I3(turn b) + 2 t_flip I3(rest)) rate. C_buffer is the gate capacitance of
the second inverter and the drain junctions of both, and C_load the 10 fF on ``out`` of the benches. The
first inverter's through-current is not modelled.

The review of the model (design review, rows 53 to 67) found that its agreement at the signed-off cell
rests partly on terms that cancel. C_x counts the source junction of M4, which M4's own well on X
shorts, and C_x, c_g1 and c_g2 carry the wiring term in the schematic prediction, where the schematic
has no wiring. Without them the schematic prediction of the cell at 15 uA rises from 92.13 MHz to
about 117 MHz, and with the flip taken over the gate swings at the turns instead of half the supply, to
142 MHz against 87.40 MHz simulated. The time the model leaves out is the passage of X past each turn
(X overshoots each turn by about 30 mV) and the transition of Y, which took 7 ns against a t_flip of
1.8 ns on one target. Until a reduced transient of X, Y, g1 and g2 replaces the two-phase form, the
terms stay as they are, and the errors over the target grid (Accuracy study) are those of this form.

The rate sigma is taken with central differences over threshold shifts of +-5 mV and bias current
changes of +-2 %, because the turns move in steps of the walk where the characteristic folds, and a
1 mV difference read 0.18 for the variant's dict against 0.0514 from its Monte Carlo run. Where the cell
rests at tt, or with one shift, the sigma is not taken and reads Inf.

Rate and current of the signed-off cell's dict at tt against the osc bench on its schematic
(``signoff sim signoff/nic_osc_sky130.toml osc --corner tt --schematic --samples 0 --at iin_nom=...`` on the
build of the clean-clone run at 2e490cd) and on its extracted layout (the same run), with the model before
this change (the ramp of X across its headroom window at the bias current, with the AC capacitances)
for comparison. The first column of rodnic figures is the schematic prediction, the second the
prediction for the extracted cell. compare.test holds the three schematic points to 25 %.

.. list-table::
   :header-rows: 1

   * - iin
     - schematic, simulated
     - schematic, rodnic
     - extracted, simulated
     - extracted, rodnic
     - rodnic before (ramp across the window)
   * - 5 uA
     - 45.29 MHz, 62.65 uA
     - 41.74 MHz, 55.51 uA (-7.8 %, -11.4 %)
     - not run
     - 30.24 MHz, 55.73 uA
     - 14.7 MHz, 50.6 uA
   * - 15 uA
     - 87.40 MHz, 107.53 uA
     - 92.13 MHz, 103.2 uA (+5.4 %, -4.0 %)
     - 70.17 MHz, 112.18 uA
     - 70.03 MHz, 104.5 uA (-0.2 %, -6.8 %)
     - 57.7 MHz, 105.9 uA
   * - 50 uA
     - 236.41 MHz, 250.65 uA
     - 276.8 MHz, 244.7 uA (+17.1 %, -2.4 %)
     - not run
     - 213.5 MHz, 246.7 uA
     - 357.4 MHz, 300.9 uA

The rate sigma/mean is taken through the same model at tt. rodnic shifts the threshold of M1, M2, M3,
M4 and each Z diode in turn, and the bias current, and combines the slopes with the single-device
threshold sigma Avt / sqrt(2 W L) (the current factor term Abeta / sqrt(2 W L) referred to the gate
through gm/Id). The bias current error is the mean of the source and sink errors, where the sink copies
mb0 once and the source copies it through mb2 and the p mirror mb3 to mb4, so its variance is
1.5 (gm/Id_n sigma_n)^2 + 0.5 (gm/Id_p sigma_p)^2. The plan's rule of half the combined Z-mirror error
took no account of the bias mirrors, which carry the largest term. For the first cell's dict the bias
current term is 0.035 of the 0.047 total (the model's rate rises as ib^0.88 at tt, the schematic's as
ib^0.6 to ib^0.8), against 0.0332 from its 30-sample Monte Carlo run (1.40 times), and the variant's
dict gives 0.044 against its 0.0514 (0.86 times). Both comparisons were seen while the model was
changed, so they are not independent of it.

Accuracy study
--------------

``make accuracy`` (benches/accuracy.py, outside CI) sizes each target of benches/accuracy_grid.toml with
``rodnic/rodnic size --kit KIT --rate R --cap C --best`` and the target's options (``--body source`` and
``--body gate`` for the two sg13g2 sets), netlists its schematic with xschem, and runs the
osc bench at tt with ``signoff sim benches/accuracy_KIT.toml osc --corner tt --schematic --samples 0``
at rodnic's input current. Three sky130 targets are also drawn by the layout generator, extracted with
``signoff extract`` and run the same way. The table compares the schematic prediction
(``schematic_rate_mhz``, ``schematic_idd_ua``) with the schematic and the prediction for the extracted
cell (``rate_mhz``, ``idd_ua``) with the extracted one. Errors are 100 (predicted - simulated) /
simulated. The harness adds the well junctions of junctions.spice inside a copy of the cell and names
them in the table's note. The run of the working tree that became this change took 521 s with five
workers; its table
is committed as tests/cases/rodnic/accuracy_table.txt, where rodnic/tests/accuracy.test holds every
target to 25 % and lists the misses in rodnic/tests/misses.

.. list-table::
   :header-rows: 1

   * - target
     - iin (uA)
     - schematic, rodnic
     - schematic, simulated
     - error rate, current
     - extracted, rodnic
     - extracted, simulated
     - error rate, current
   * - sky130 37.5 MHz, 210 fF
     - 5.766
     - 53.61 MHz, 59.79 uA
     - 59.48 MHz, 67.79 uA
     - -9.88 %, -11.80 %
     - 37.5 MHz, 60.05 uA
     - not drawn
     - -
   * - sky130 37.5 MHz, 450 fF
     - 7.999
     - 48.41 MHz, 67.68 uA
     - 45.03 MHz, 77.09 uA
     - +7.51 %, -12.20 %
     - 37.5 MHz, 68.79 uA
     - not drawn
     - -
   * - sky130 37.5 MHz, 1000 fF
     - 15.49
     - 42.83 MHz, 96.04 uA
     - 36.00 MHz, 104.54 uA
     - +18.96 %, -8.13 %
     - 37.5 MHz, 97.93 uA
     - 30.24 MHz, 108.24 uA
     - +24.02 %, -9.53 %
   * - sky130 60 MHz, 210 fF
     - 11.22
     - 81.93 MHz, 86.96 uA
     - 83.73 MHz, 92.46 uA
     - -2.15 %, -5.95 %
     - 60.01 MHz, 87.76 uA
     - 67.12 MHz, 96.76 uA
     - -10.59 %, -9.30 %
   * - sky130 60 MHz, 450 fF
     - 16.05
     - 74.31 MHz, 103.9 uA
     - 63.98 MHz, 110.05 uA
     - +16.15 %, -5.59 %
     - 60.01 MHz, 105.8 uA
     - not drawn
     - -
   * - sky130 60 MHz, 1000 fF
     - 18.54
     - 71.02 MHz, 87.59 uA
     - 41.89 MHz, 88.66 uA
     - +69.54 %, -1.20 %
     - 60.01 MHz, 87.77 uA
     - not drawn
     - -
   * - sky130 100 MHz, 210 fF
     - 22.04
     - 131.2 MHz, 139.2 uA
     - 123.79 MHz, 138.06 uA
     - +5.99 %, +0.83 %
     - 100 MHz, 140.3 uA
     - not drawn
     - -
   * - sky130 100 MHz, 450 fF
     - 20.44
     - 130.1 MHz, 96.92 uA
     - 75.00 MHz, 97.25 uA
     - +73.46 %, -0.34 %
     - 100 MHz, 96.75 uA
     - 60.27 MHz, 101.27 uA
     - +65.91 %, -4.46 %
   * - sky130 100 MHz, 1000 fF
     - 53.43
     - 111 MHz, 256.4 uA
     - 79.74 MHz, 240.33 uA
     - +39.21 %, +6.69 %
     - 100 MHz, 259.2 uA
     - not drawn
     - -
   * - sky130 150 MHz, 210 fF
     - 25.55
     - 207.4 MHz, 120.2 uA
     - 136.75 MHz, 121.23 uA
     - +51.66 %, -0.85 %
     - 150 MHz, 119 uA
     - not drawn
     - -
   * - sky130 150 MHz, 450 fF
     - 54.9
     - 175.4 MHz, 277.5 uA
     - 149.20 MHz, 261.72 uA
     - +17.56 %, +6.03 %
     - 150 MHz, 279.4 uA
     - not drawn
     - -
   * - sky130 150 MHz, 1000 fF
     - 78.73
     - 163 MHz, 361.5 uA
     - does not reach full swing
     - void
     - 147.6 MHz, 363.7 uA
     - not drawn
     - -
   * - sg13g2 75 MHz, 210 fF, --body source
     - 10.52
     - 99.65 MHz, 105.2 uA
     - 104.45 MHz, 111.21 uA
     - -4.60 %, -5.40 %
     - 75.01 MHz, 107 uA
     - not drawn
     - -
   * - sg13g2 75 MHz, 450 fF, --body source
     - 10.09
     - 98.57 MHz, 68.53 uA
     - 60.77 MHz, 68.83 uA
     - +62.19 %, -0.43 %
     - 75.01 MHz, 68.68 uA
     - not drawn
     - -
   * - sg13g2 75 MHz, 1000 fF, --body source
     - 26.64
     - 83.71 MHz, 179.9 uA
     - 56.94 MHz, 171.47 uA
     - +47.00 %, +4.92 %
     - 75.01 MHz, 184.7 uA
     - not drawn
     - -
   * - sg13g2 120 MHz, 210 fF, --body source
     - 19.22
     - 155.6 MHz, 161.3 uA
     - 170.14 MHz, 189.85 uA
     - -8.55 %, -15.04 %
     - 120 MHz, 163.9 uA
     - not drawn
     - -
   * - sg13g2 120 MHz, 450 fF, --body source
     - 27.18
     - 143.4 MHz, 199.4 uA
     - 104.47 MHz, 186.91 uA
     - +37.26 %, +6.68 %
     - 120 MHz, 204.2 uA
     - not drawn
     - -
   * - sg13g2 120 MHz, 1000 fF, --body source
     - 48.5
     - 132.5 MHz, 289.3 uA
     - 86.39 MHz, 271.09 uA
     - +53.37 %, +6.72 %
     - 120 MHz, 295.2 uA
     - not drawn
     - -
   * - sg13g2 200 MHz, 210 fF, --body source
     - 35.93
     - 252.5 MHz, 270.1 uA
     - does not reach full swing
     - void
     - 200 MHz, 272.8 uA
     - not drawn
     - -
   * - sg13g2 200 MHz, 450 fF, --body source
     - 52.91
     - 233.6 MHz, 338.2 uA
     - does not reach full swing
     - void
     - 200 MHz, 343.3 uA
     - not drawn
     - -
   * - sg13g2 200 MHz, 1000 fF, --body source
     - 79.61
     - 220 MHz, 444 uA
     - does not reach full swing
     - void
     - 200 MHz, 449.3 uA
     - not drawn
     - -
   * - sg13g2 300 MHz, 210 fF, --body source
     - 61.56
     - 367.4 MHz, 408.7 uA
     - does not reach full swing
     - void
     - 300 MHz, 410 uA
     - not drawn
     - -
   * - sg13g2 300 MHz, 450 fF, --body source
     - 79.65
     - 347.8 MHz, 467.5 uA
     - does not reach full swing
     - void
     - 300 MHz, 471.5 uA
     - not drawn
     - -
   * - sg13g2 300 MHz, 1000 fF, --body source
     - 94.82
     - 261.6 MHz, 522.7 uA
     - does not reach full swing
     - void
     - 238.6 MHz, 526.9 uA
     - not drawn
     - -
   * - sg13g2 75 MHz, 210 fF, --body gate
     - 15.29
     - 91.19 MHz, 183.5 uA
     - does not reach full swing
     - void
     - 75.01 MHz, 184.4 uA
     - not drawn
     - -
   * - sg13g2 75 MHz, 450 fF, --body gate
     - 13.04
     - 93.43 MHz, 94.35 uA
     - 61.70 MHz, 93.42 uA
     - +51.42 %, +0.99 %
     - 75.01 MHz, 95.44 uA
     - not drawn
     - -
   * - sg13g2 75 MHz, 1000 fF, --body gate
     - 21.94
     - 85.36 MHz, 132.7 uA
     - 50.90 MHz, 124.43 uA
     - +67.70 %, +6.65 %
     - 75.01 MHz, 134.4 uA
     - not drawn
     - -
   * - sg13g2 120 MHz, 210 fF, --body gate
     - 16.72
     - 160.8 MHz, 117.5 uA
     - 112.03 MHz, 120.07 uA
     - +43.53 %, -2.14 %
     - 120 MHz, 118.1 uA
     - not drawn
     - -
   * - sg13g2 120 MHz, 450 fF, --body gate
     - 21.75
     - 149.2 MHz, 137.5 uA
     - 85.42 MHz, 127.54 uA
     - +74.67 %, +7.81 %
     - 120 MHz, 139.1 uA
     - not drawn
     - -
   * - sg13g2 120 MHz, 1000 fF, --body gate
     - 64.64
     - 129.9 MHz, 486.8 uA
     - 91.19 MHz, 421.27 uA
     - +42.46 %, +15.56 %
     - 120 MHz, 496.2 uA
     - not drawn
     - -
   * - sg13g2 200 MHz, 210 fF, --body gate
     - 54.18
     - 235.5 MHz, 527 uA
     - does not reach full swing
     - void
     - 200 MHz, 526.8 uA
     - not drawn
     - -
   * - sg13g2 200 MHz, 450 fF, --body gate
     - 73.47
     - 225.3 MHz, 613 uA
     - does not reach full swing
     - void
     - 200 MHz, 619.2 uA
     - not drawn
     - -
   * - sg13g2 200 MHz, 1000 fF, --body gate
     - 128.7
     - 214.1 MHz, 872.9 uA
     - does not reach full swing
     - void
     - 200 MHz, 881.2 uA
     - not drawn
     - -
   * - sg13g2 300 MHz, 210 fF, --body gate
     - 56.52
     - 212.3 MHz, 593.9 uA
     - does not reach full swing
     - void
     - 184.3 MHz, 591.5 uA
     - not drawn
     - -
   * - sg13g2 300 MHz, 450 fF, --body gate
     - 137.2
     - 330.5 MHz, 1027 uA
     - does not reach full swing
     - void
     - 300 MHz, 1029 uA
     - not drawn
     - -
   * - sg13g2 300 MHz, 1000 fF, --body gate
     - -
     - no sizing
     - -
     - void
     - -
     - not drawn
     - -

On sky130, 7 of the 12 schematic targets lie within 25 % on both figures and 2 within 10 %, and two of
the three extracted targets within 25 %, none within 10 %. Nine sky130 targets keep the standard
topology, and on them the rate error grows with C as before the topology search, from -10 % to +6 % at
210 fF, +8 % to +18 % at 450 fF and +19 % to +39 % at 1 pF, with the current from -12 % to +7 %. The three
that take the first alternative (A = 1, k = 2, 60 MHz with 1 pF, 100 MHz with 450 fF and 150 MHz with
210 fF) have their rates predicted 52 % to 73 % high, and the extracted 100 MHz, 450 fF target
65.9 % high. 150 MHz with 1 pF does not reach full swing at 78.7 uA. On sg13g2 with the bodies on their
sources, 2 of 12 targets lie within 25 % (one within 10 %) and 6 do not reach full swing, every target
of 200 MHz and 300 MHz. With the bodies on the gates none lies within 25 %: one target finds no sizing, because a loop
device passes Vgs = 0.6 V at tt, six do not reach full swing, and the five that run have their rates
predicted 42 % to 75 % high, four of them in an alternative topology, with the current within 16 %. The rate model, a relaxation between the turning points, therefore fails for the
alternatives, whose cells run with the gate nodes clipped at the rails (design review, row 70). The
default sg13g2 sizing, run alone the same way (``python3 benches/accuracy.py GRID`` on one target with
``--body gate`` at 150 MHz and 210 fF), runs at 129.99 MHz and 131.06 uA against 205.7 MHz and 132.3 uA
predicted for its schematic (+58.2 %, +1.0 %). No sg13g2 target is drawn, because the sg13g2 generator
does not exist. Each target past 25 % is a listed miss (``accuracy-ID``, ``accuracy-ID-extracted``) and
the study's misses stand on signoff/pending.

Results for the default targets
-------------------------------

``rodnic/rodnic size --kit KIT --best`` (as ``make sizing``) with the rest-point M4 rule, run of
2026-12-25. Times are of one run each, whole process, on a core shared with a margin run.

.. list-table::
   :header-rows: 1

   * - figure
     - sky130
     - sky130, --pfet lvt --nfet lvt
     - sg13g2 (bodies on the gates)
   * - topology (A, k, unit W, divider segments a side)
     - standard (2, 3, 5 um, 4)
     - first alternative (1, 2, 5 um, 8); the standard one is short on the current (168.7 uA)
     - second alternative (1, 2, 3 um, 8)
   * - C side, C at low / typical corner
     - 10.9 um, 213.3 / 244.8 fF
     - 10.9 um, 213.3 / 244.8 fF
     - 12.5 um, 212.9 / 236.4 fF
   * - R segment, R_eff
     - 9.3 um, 40.0 kOhm
     - 9.3 um, 60.0 kOhm
     - 19.4 um, 60.0 kOhm
   * - ib, bias units
     - 15.13 uA, 4
     - 14.63 uA, 4
     - 21.56 uA, 6
   * - Z diodes p / n (units)
     - 2 / 1
     - 1 / 1
     - 1 / 1
   * - predicted rate, idd at tt (extracted, then schematic)
     - 75.0 MHz, 106.6 uA; 100.6 MHz, 105.6 uA
     - 75.0 MHz, 92.9 uA; 102.8 MHz, 92.45 uA
     - 150.0 MHz, 145.9 uA; 198.5 MHz, 145.6 uA
   * - predicted rate sigma/mean
     - 0.045
     - 0.042
     - 0.048
   * - shortfall at the tt target
     - none (exit 0)
     - none (exit 0)
     - none (exit 0)
   * - least headroom overlap
     - -0.48 V at ss_cold, 1.5 V
     - -0.056 V at ss_cold, 1.5 V
     - -0.25 V at ss_cold, 1.0 V
   * - gm R at tt, nominal supply, and where it is not credited
     - 9.8; ss_cold
     - 11.9; credited everywhere, least 8.2 at ff_cold, 1.5 V
     - 17.0; tt at 1.0 V, ss_cold, ss_hot at 1.0 V
   * - shortfalls in shortfall.txt
     - 14 and the stretch rate sigma
     - 3 and the stretch rate sigma
     - 19 and the stretch rate sigma
   * - time of ``rodnic size``
     - 28.5 s
     - 74.5 s (four topologies)
     - 36.9 s (four topologies)

On sky130 every check holds at tt and 1.8 V. The windows close at ss_cold, at ss_hot and at 1.5 V, the
M4 rule fails at ss_hot and 1.5 V, and at ss_cold M3 is in triode at the rest point, so gm R is not
credited and the cell is taken to rest. The low-threshold variant with the low-threshold nfet on the
pair and the n Z mirror meets every tt check in the first alternative, and falls short only on the
headroom at ss_cold and ss_hot at 1.5 V. Its model takes ff_hot at 1.98 V to rest (no two turning
points), where the extracted cell runs (design review, row 88). The pfet-lvt variant alone (``--pfet
lvt``) meets tt too under the rest-point M4 rule, and the rule falls short at 1.5 V at tt, ss_cold,
ss_hot and ff_hot.

On sg13g2 the standard topology meets neither the current target (381 uA for 150 MHz) nor the M4 rule
at tt, and with the bodies on their sources no topology opens the headroom window at tt (-0.06 V to
-0.12 V), which is why ``--body gate`` is sg13g2's default. With the rest-point M4 rule the second
alternative (3 um units) has the most voltage margin at tt (10.3 mV) and is taken. Its corners fall
short on the headroom at ss_cold, ss_hot and 1.0 V, on the M4 rule at 1.0 V at every corner and at
ss_cold and ss_hot at 1.08 V, and the model takes ss_cold at 1.08 V to rest. Under the earlier M4 rule
the third alternative (2 um units) was taken, and the accuracy figures of the default sg13g2 sizing
(its schematic at 129.99 MHz and 131.06 uA at tt against 198.5 MHz predicted, g1 and g2 clipped at
the rails in every cycle, design review, row 70) were measured on that sizing and not rerun on the
second alternative. The three recorded attempts of the bodies on their sources (Z diodes of up to 32
units, the pair ratio 1 with M2 of one unit, a search over pair, Z and bias units) met both rules only
with the window closed by 0.064 V or more.

Comparison with the first sky130 cell
-------------------------------------

``rodnic/rodnic check --sizing tests/cases/rodnic/first_cell_sky130.tcl --iin 15e-6`` applies the equations to the cell
of the sizing document. The table compares them with that document, with the headroom bench on the
netlist typed from the same dict, and with the signed-off extracted cell (clean-clone run at 0a52249).
The comparisons are the tests of ``rodnic/tests/compare.test``.

.. list-table::
   :header-rows: 1

   * - figure
     - rodnic
     - other source
     - difference
   * - C at the low corner, 12 um square
     - 258.3 fF
     - 258.7 fF (cap bench, ff_cold)
     - -0.2 %
   * - R_eff at tt
     - 39.2 kOhm (segment 9.8 kOhm at 9.1 um)
     - 40 kOhm in the sizing document
     - the document rounds the segment to 10 kOhm
   * - Y window at tt, 1.8 V
     - 0.824 to 0.910 V
     - 0.816 to 0.920 V (headroom bench)
     - within 10 mV
   * - X window at tt, 1.8 V
     - 0.752 to 1.012 V
     - 0.743 to 1.014 V (headroom bench)
     - within 9 mV
   * - overlap at tt, 1.8 V
     - 0.086 V
     - 0.104 V (headroom bench)
     - -18 mV
   * - M3 and M4 rules at tt, 1.8 V
     - +0.006 and +0.001 V
     - +0.001 and +0.002 V (headroom bench)
     - within 5 mV
   * - rest current of M1 (bench) against ib
     - 15 uA in M1, 11.6 uA in M3
     - 12.46 uA in M1 (headroom bench)
     - rodnic holds M1 at ib
   * - rate at tt, 15 uA
     - 70.24 MHz for the extracted cell, 92.46 MHz for the schematic
     - 70.5 MHz extracted, 87.7 MHz schematic
     - -0.3 % and +5.4 %
   * - idd at tt, 15 uA
     - 105.0 uA for the extracted cell
     - 112.8 uA extracted
     - -6.9 %
   * - rate sigma/mean
     - 0.047 (0.044 for the variant's dict)
     - 0.0332 (30 samples, seed 1), 0.0442 and 0.0451 (seeds 2, 3); variant 0.0514 (seed 1)
     - 1.40 times the seed-1 figure; 0.86 times for the variant
   * - overlap at tt, 1.5 V
     - -0.201 V
     - -0.104 V (headroom bench)
     - rodnic holds ib at 1.5 V, where the bias source leaves saturation and the current falls

rodnic's default sizing differs from the signed-off cell in three places. Its capacitor is 10.9 um
(``--cap 210e-15``), where the cell took one size above its floor for the tracking of X against the
latch at Y (nic_osc on sky130, Loop gain at Y); rodnic has no check of that latch margin, and the 11 um
candidate of the repair rested with 40 fF added. Its resistor segment is 9.3 um for 10 kOhm, against
9.1 um in the cell. Its bias current is 15.18 uA for 75 MHz, against 15 uA in the cell, which runs at
70.5 MHz after extraction. The units, ratios, bias mirrors and buffer are the same.

The sky130 cell from rodnic
---------------------------

The sky130 cell of ``signoff/nic_osc_sky130.toml`` is rodnic's sizing, written by ``rodnic/rodnic size
--kit sky130 --rate 54.65e6 --cap 237e-15 --body isolated`` into build/sky130 without ``--best``, so a
shortfall at tt stops the build. The rate target is rodnic's prediction for the extracted cell at
14.99 uA, and the capacitance target keeps C at 11.5 um (237.7 fF at the low corner), which rodnic does
not choose for the latch margin (nic_osc on sky130, Timing capacitor). With the n pair isolated and the p
pair at 4 units, rodnic's Z-diode rule takes the p Z diode at 4 units and the n Z diode at 1, in the
standard topology (A 2, k 3). It meets tt and lists 13 corner shortfalls and the stretch rate sigma in
build/sky130/shortfall.txt. The benches read the operating point from build/sky130/operating.spice and
the osc post script compares the settled figures at tt with nic_osc.pred (``signoff run`` of 2026-12-26
at ee5801a).

.. list-table::
   :header-rows: 1

   * - figure at tt
     - rodnic, schematic
     - schematic, osc bench
     - rodnic, extracted
     - extracted cell
     - rows, at most 25 %
   * - rate
     - 67.23 MHz
     - 91.75 MHz
     - 54.65 MHz
     - 70.24 MHz
     - model_rate 22.2 %, model-schematic-rate -26.7 % (listed miss)
   * - supply current
     - 116.9 uA
     - 127.9 uA
     - 117.5 uA
     - 133.0 uA
     - model_idd 11.7 %, model-schematic-current -8.6 %

The schematic column is rodnic's test model.test, which runs the osc bench on the named cell's xschem
netlist at tt (run of 2026-12-26 on the cell of ee5801a). rodnic's schematic rate is 26.7 % under it,
past the specification's 25 %, and stands as a listed miss and on ``signoff/pending``
(rodnic:model_schematic); the schematic current is within 8.6 %. The layout takes 23.4 % of the
schematic's rate (91.75 to 70.24 MHz) and rodnic's routing estimate 18.7 % (67.23 to 54.65 MHz), so
the extracted row holds while the schematic model is off. The prediction of the previous cell (n pair
on vss, p pair at 2 units, C 12 um) was 92.46 MHz for its schematic against 87.15 MHz simulated, and
70.24 MHz and 104.8 uA for the extracted cell against 70.16 MHz and 112.19 uA (0.11 % and 6.59 %).

For the low-threshold variant, whose dict is not rodnic's, ``rodnic check`` at 15 uA predicts 57.94 MHz
and 119.0 uA for the extracted cell (73.65 MHz and 116.1 uA for its schematic) against 55.24 MHz and
117.59 uA extracted, so model_rate (4.88 %) and model_idd (1.20 %) are both met in the run at 5b7b56c.
Before this model it predicted 36.90 MHz (33.2 %).

Schematic and netlist
---------------------

``size`` and ``views`` write nic_osc.sch and nic_osc.sym for xschem. The schematic places one row per
group of the dict, one resistor string per row and the timing capacitor, each device a kit symbol
(``sky130_fd_pr`` or ``sg13g2_pr``) with a wire stub and a net label on every pin. A device of several
units is one xschem bus instance (``mb0[3:0]``), which the netlister expands into repeated instances.
Dummies are the two units at the row ends of every group that has a dummy net, as the layout generator
draws them. The kit symbols write ``m=1`` (and ``mult=1`` or ``MF=1``) on every device, and no instance
has a multiplier above 1. The schematic and symbol say in their second line that rodnic wrote them.

``make netlist`` netlists build/sky130/nic_osc.sch with ``xschem -n -s -q -x`` into
build/sky130/nic_osc.spice, and ``make layout`` draws build/sky130/sizing.tcl, so schematic and layout
come from one sizing. views/sky130 holds the committed schematic and symbol, which the [[rebuilt]]
entries of the configuration compare with the built ones; ``make views`` refreshes them.

DC characteristic
-----------------

``dc`` forces a current into X from -6 to +6 times iin in 120 steps, upward and back down, and solves
the cell at each point from the kit tables. For a given Y, g1 and g2 follow from the currents of the
bias source mb4 and sink mb1 at their own drain voltages; X then balances I3 - I4 against the forced
current, with each drain one Z diode from its rail, and Y balances the Z output currents, each at its
own drain voltage, against R_eff to vdd / 2. The difference of the bias source and sink currents enters
Y's balance, because both leave saturation at the tt rest point (g1 at 1.70 V, g2 at 0.17 V), and the
turning points are where g1 reaches vdd and g2 reaches 0. nic_dc.pred gives per corner the voltage at
zero current, the slope through it, whether it is negative, and the turning points.

The model was compared with ngspice DC sweeps at 15 uA of the netlist typed from the cell's dict, with
the current into X stepped by 0.5 uA from -80 to +80 uA (slopes in kOhm, turns in uA and V). Those
sweeps ran in a scratch folder and are not committed. The committed nic_dc bench
(``signoff sim benches/dc_sky130.toml nic_dc --schematic``, 960 steps from -90 to +90 uA) gives the
cell -15.3 kOhm at tt with turns at (-9.4 uA, 0.988 V) and (8.4 uA, 0.755 V), and the same signs at
every corner. rodnic/tests/dc.test holds the model to the tt row and to the signs.

.. list-table::
   :header-rows: 1

   * - case
     - slope, simulated
     - slope, rodnic
     - turns, simulated
     - turns, rodnic
   * - cell, tt
     - -15.9
     - -15.6
     - (-9.5, 0.988), (8.5, 0.755)
     - (-9.4, 0.987), (9.3, 0.758)
   * - cell, ss_cold
     - +67.1
     - +49.0
     - none
     - none
   * - cell, ss_hot
     - -8.8
     - -9.8
     - (-8.0, 0.855), (8.5, 0.677)
     - (-8.0, 0.856), (8.8, 0.679)
   * - cell, ff_cold
     - -19.3
     - -19.2
     - (-11.5, 1.142), (8.0, 0.834)
     - (-11.7, 1.137), (8.2, 0.832)
   * - cell, ff_hot
     - -11.2
     - -12.0
     - (-15.0, 1.252), (25.0, 0.661)
     - (-15.7, 1.250), (24.7, 0.646)
   * - mzn0 8 units, tt
     - -0.11
     - -0.34
     - (-0.5), (40.5)
     - (-1.3), (40.2)
   * - mzn0 16 units, tt
     - +0.44
     - +0.31
     - (4.5), (56.5)
     - (1.7), (50.4)
   * - mzn0 16 units, ff_cold
     - +0.12
     - -0.16
     - not read
     - not read
   * - mzn0 30 units, tt
     - +0.72
     - +0.63
     - (11.0), past 80 uA
     - (6.9), (72.1)

The rodnic figures are those of the tables with AC capacitances and Vgs to 2.0 V (``dc`` of this
change); the simulated ones are unchanged. The slope of the cell is within 12 % wherever it has a
negative region (``dc.test`` holds tt to 35 %). For a starved n Z mirror the first turn comes early, by
1 to 4 uA at tt for 8 to 30 units, and the sign at ff_cold is wrong for 16 units; both are listed
misses of ``dc.test``. At ff_hot above about 20 uA Y has three solutions and both the model and the
simulation jump, so the second turn there is a jump.

The curve runs only where every lookup of a solved point lies inside the tables. The solver's bracket
searches extend the end intervals to find their side, and each point it returns is evaluated again
strictly; the first refused point ends the curve, and nic_dc.pred names the refusal at each end in a
comment line with the range covered (``i_from_ua``, ``i_to_ua``). Far out on the positive-resistance
branches one of M3 and M4 turns off below the fixed-Vds grid's -0.2 V, so the cell's curves at 15 uA
run from -90 to 73.5 uA at tt, -48 to 87 uA at ss_hot and -34.5 to 90 uA at ff_hot. The sg13g2 curve has not been compared with simulation.

Mirror fault
------------

Halving one Z mirror does not remove the negative resistance: with the n diode at 2 units the slope
through zero is still -4.1 kOhm at tt. The fault of the specification is therefore taken from ``dc``:
the n Z diode mzn0 is drawn with N units against 3 in its output, and the least N at which the rest
point leaves the negative slope at every corner of the kit table is the one sought. ``rodnic dc`` on
the cell's dict with mzn0 changed gives the slope through zero current in kOhm (``dc`` of this change):

.. list-table::
   :header-rows: 1

   * - mzn0 units
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 8
     - -0.34
     - +47.5
     - +0.11
     - -0.73
     - -0.18
   * - 16
     - +0.31
     - +47.0
     - +0.71
     - -0.16
     - +0.43
   * - 24
     - +0.54
     - +46.6
     - +0.92
     - +0.05
     - +0.66
   * - 32
     - +0.65
     - +46.4
     - +1.02
     - +0.17
     - +0.78

24 units is the least count with a positive slope at every corner, ff_cold turning last. The model
places the first turn early, so the fault takes 32 units, a third more, which is a ratio of 3/32 where
the cell has 3. At 32 units the nic_dc bench puts the first turn 2.5 to 8.7 uA above the model's at
tt, ss_hot, ff_cold and ff_hot. ``tests/faults/mirror_ratio.patch`` applies it to build/sky130/sizing.tcl. ``make mirror_fault``
(in ``make test``) patches a copy of the sizing, writes its schematic with ``views``, netlists it and
runs the nic_dc bench at the nine corners of the configuration, failing when any run finds a negative
slope through zero current or gives no figure, and then on the cell itself at tt, failing unless it
finds one there. In the clean-clone CI run at 85ad501 every corner of the faulted copy read
negative_at_zero = 0, with the first turn at 6.0 uA at ff_cold, 6.9 uA at ff_cold_rhigh, 11.8 uA at tt
and 19.7 to 28.9 uA at the hot corners. On the named cell the entry mirror_ratio_tt of ``signoff/nic_osc_sky130.toml``
runs start-up at tt on the extracted faulted cell (``make startup_tt``), because spec:startup already
fails at ss_cold without the fault. The variant carries the entry with fails = "spec:startup":
``tests/faults/mirror_ratio_lvt.patch`` puts its n Z diode at 32 units too, and its schematic rests
at every corner at the nominal supply and at 1.5 V.

Tests
-----

``tclsh rodnic/tests/all.tcl`` (in ``make unit``, after ``make netlist``) runs every file of
``rodnic/tests`` in its own tclsh, RODNIC_TEST_JOBS at a time (2 by default), prints each file's output
in name order, names each failure and each listed miss (``rodnic/tests/misses``), and closes with a line
``N passed, N failed``. It exits 1 on a failure that is not listed and on a file that stops before its
summary.

.. list-table::
   :header-rows: 1

   * - file
     - cases
   * - kits.test
     - missing, garbled, short, cut-off tables and ones with a bad corner or capacitor entry, and tables
       without csb, cdb, the diffusion geometry, the wells or the isolated p-well, with a well list one
       voltage short or a negative cgg; interpolation at grid points and between them in Vgs, Vsb and
       both, at fixed Vds and towards the diode point; a lookup just past each end of Vgs, Vsb and Vds, an L,
       temperature and process off the grid, refused with the quantity and range named, in the lookups and
       in the sizing's operating point; the linear fall below the first fixed Vds; the inverse at and
       between grid points; the well capacitance and its refusals
   * - table.test
     - one point per kit and device against direct ngspice runs of its own deck: density and gm/Id against
       an operating point (within 2 %), cgg against an AC run that feeds the gate a current at 10 MHz
       (within 10 %), and Vgs at Vsb = -0.4 V against a diode fed at the same density (within 2 mV),
       nfet_01v8_lvt among them; csb and cdb of nfet_01v8 against the operating point's capbs + cbs and
       capbd + cbd; the sky130 n-well against the junction formula of its diode card; the MIM area
       coefficient at the low corner against each kit's model file
   * - size.test
     - every check just inside its limit and each one just past it; a corner taken to rest; rate and
       current checked at tt only; start-up supply results; worst and least choice with unequal values in both orders; what stops
       the sizing; capacitor side and resistor segment on a hand-written table
   * - cli.test
     - every refusal (exit 2, one message, nothing written); the smallest capacitor unit, the supply
       range and 210 fF just inside; 209 fF and the current target just past
       (exit 1, one line, nothing written); the pfet-lvt variant meeting tt with the M4 rule short at 1.5 V; ``--best`` writing shortfall.txt; the start-up supply equal
       to the nominal one; the log order, prediction fields and sizing dict keys against the layout dict;
       the operating point against the prediction
   * - cli_more.test
     - ``dc`` from the command line; sg13g2 and its devices; the R_bias string; the body connections;
       the low-threshold n devices
   * - model.test
     - the named cell's schematic on the osc bench at tt against nic_osc.pred's schematic rate and current
       (25 %); the comparison on hand figures, in both senses and just past 25 %; garbled, short and empty
       predictions and void, missing and short osc lines
   * - views.test
     - the first lines of the schematic and symbol; the xschem netlist of the schematic against the
       netlist typed from the same dict; every unit its own instance; the symbol's pins; a changed unit
       count; an sg13g2 sizing netlisted with its kit's symbols; refusals
   * - dc.test
     - the table reads against kits::; the cell at tt against the simulated slope (35 %) and turns
       (3 uA); the signs at every corner and for the n Z diode at 16 units at tt; a point against the
       curve; figures of hand-made curves in both orders, with turns between samples and curves that
       do not span zero; a strict lookup just past each end of Vsb, Vgs, Vds and a diode column, and an
       L and temperature off the tables, refused with the quantity named; refusals of the command line;
       the ends of the curve named in nic_dc.pred; two listed misses, the sign at ff_cold with 16 units and the first
       turn with 30 units
   * - compare.test
     - the comparison table above
   * - runner.test
     - the runner itself on passing, failing, listed, crashing and empty cases, with one job and two, and
       a count of jobs that is not a positive whole number

The idd limit is bracketed at 105 MHz (148.1 uA) and 106 MHz (152.6 uA). The case just past each limit
by a small margin is in size.test.
