# rodnic

rodnic builds rate-coded neuron cells for spiking networks. The central block is `nic_osc`, a
current-controlled relaxation oscillator whose rate follows its input current. It is the NIC
oscillator of CMOS Implementation of Low-power Oscillators Based on the Modified Fabre-Normand
Current Conveyor: a translinear conveyor with simple Z mirrors, a passive R that sets the negative
slope at the timing node, and a grounded timing capacitor there. The first cell is on sky130
(nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po, 1.8 V), with the translinear n pair in isolated
p-wells of a deep n-well, each body on its own source. Its design and sizing are in doc/nic_osc.rst,
and its design review in doc/design_review.rst. A low-threshold variant, sized by
rodnic with pfet_01v8_lvt for every pfet and nfet_01v8_lvt for the translinear pair and the n Z
mirror, is built beside it in build/sky130_lvt/ as the rival for the slow corners, with its schematic
and symbol in views/sky130_lvt (doc/nic_osc.rst, Low-threshold variant).

rodnic, the Tcl sizing program (`rodnic/rodnic size`), sizes the cell on sky130 and on sg13g2
(sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd, 1.2 V) from kit tables swept with ngspice, checks it at
every corner and at the start-up supply, and writes its log, prediction, sizing dict, xschem schematic
and symbol, and shortfalls. It is described in doc/rodnic.rst. The sky130 cell is rodnic's sizing: the
schematic is netlisted by xschem and the layout drawn by the Magic generator from the same dict, and
views/sky130 holds the committed schematic and symbol.

| port | function |
|---|---|
| vdd | supply, 1.8 V nominal, 1.62 V to 1.98 V at the fast corners; at ss the cell rests at 1.8 V at -40 C, at 1.7 V at 0 C and below and at 1.62 V at 27 C and below, and at tt at 1.62 V at -20 C and below and at 1.7 V at -40 C; at ff it rests at 1.62 V and -40 C with low R and C, and runs under 50 MHz there (49.7 MHz) with high R and C; it starts at 1.5 V only at the hot corners |
| vss | ground and substrate |
| iin | control current, 14.99 uA nominal; 5 uA to 50 uA at tt at 27 C and at every ff corner but 1.62 V, -40 C; away from these only the nominal 14.99 uA is assured, and the cell can rest below 50 uA |
| x | timing node |
| out | full-swing rate output |

## Building and testing

    make        # rodnic sizings, netlists (xschem, and typed for the variant), layouts with Magic
    make test   # unit and rodnic tests, kit table check, rodnic sizings, `signoff run` on every configuration,
                # start-up at tt, osc at iin/3 at ss_hot and the mirror fault test

`.ci/run` installs what is missing, prints signoff/pending and calls `make test`. The other targets
run outside CI and feed the sizing document:

| target | runs |
|---|---|
| `make kits` | the kit table sweep, rewriting rodnic/kits/sky130.tcl and sg13g2.tcl |
| `make sizing` | `rodnic size --best` with the default targets for sky130, the variant and sg13g2 into build/rodnic/ |
| `make views` | copies the built schematics and symbols into views/sky130 and views/sky130_lvt |
| `make startup_tt`, `make low_input` | start-up at tt, and osc at a third of iin at ss_hot, on the extracted cell (in `make test`) |
| `make mirror_fault` | the nic_dc bench on the mirror fault's copy at every corner (in `make test`) |
| `make rings` | the guard-ring check (checks/rings.py) on both sky130 layouts (in `make test`) |
| `make sg13g2_ss_cold` | rodnic's default sg13g2 schematic at ss_cold, osc at 1.08 V and start-up at 1.0 V |
| `make datasheet` | doc/nic_osc_sky130.rst and doc/nic_osc_lvt_sky130.rst with every figure at every corner and plots in doc/plots |
| `make nic_dc_tt`, `make vdd_sweep` | nic_dc on the extracted cell at tt against two operating points and a slow-ramp transient, and the rate at five supplies on the extracted variant at tt with its lowest point against the osc bench at 1.5 V (in `make test`) |
| `make headroom`, `make headroom_lvt` | headroom table at every corner and at 1.5 V |
| `make ss_cold`, `make attempts` | schematic runs at ss_cold, the attempts typed from the previous cell's dict (n pair on vss, tests/cases/rodnic/cell_sky130.tcl) |
| `make repair_attempts` | the attempts at the repaired cell's misses, drawn from its dict, extracted and run at the crossings, at 50 uA and at ff, 1.62 V, -40 C with low and high R and C |
| `make margin`, `make margin_lvt` | extracted cell with capacitance added on y, g1 and g2, over the decade and at 1.5 V |
| `make lvt_candidates` | the variant's candidate rodnic targets, drawn, extracted and run with 0 to 40 fF and start-up at 1.5 V |
| `make lvt_isolation`, `make lvt_attempts` | the earlier pfet-lvt variant's n pair on vss against isolated p-wells, and its attempts at the ss_hot rate |
| `make candidates` | candidate sizings of the earlier crossing repair, drawn from the previous cell's dict, extracted and run with 0 and 40 fF |
| `make low_vdd` | the drawn attempts at 1.5 V on the previous cell's dict |
| `make crossing` | crossing study with slow ramps, and the extraction with wire resistance |
| `make accuracy` | rodnic's accuracy study: the target grid of benches/accuracy_grid.toml sized, netlisted and run with osc at tt, three sky130 targets drawn and extracted |
| `make pending` | prints signoff/pending |

Built files go to build/.

## Tools

ngspice, xschem, magic, netgen, klayout (with its Python module for the ring check), tclsh (Tcl 8.6
with tcltest and tcllib), python3 with matplotlib (for the datasheet plots), make and patch, with the sky130A and ihp-sg13g2 kits under $PDK_ROOT. The project's sign-off is the `signoff` command, run on
signoff/nic_osc_sky130.toml and signoff/nic_osc_lvt_sky130.toml. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands on signoff/pending, which lists every row, cell, view and
fault of the specification that is not built or not met, with its reason and best figure.

## Results

Figures of `signoff run signoff/nic_osc_sky130.toml` on the extracted layout of the cell (run of
2026-12-26 at ee5801a on this machine), at the five corners of the specification, four crossing
corners and six crossings where the previous cell rested (tt_cold, ss_cold_nom, ss_room_low,
ff_cold_low, ss_zero, ss_room; doc/nic_osc.rst, Sign-off results). The project rows at ff, 1.62 V,
-40 C with low and with high R and C are from the signoff run of 2026-12-26 on the same cell that added
them. Verdict: SIGNOFF OPEN, with DRC, LVS, extraction, the rebuilt views and the faults passing and
every miss on signoff/pending.

| row | limit | worst figure | corner |
|---|---|---|---|
| rate | at least 50 MHz | rests; 52.6 MHz elsewhere | ss_cold, ss_cold_nom, ss_room_low; ff_cold_low |
| idd | at most 300 uA | void where it rests; 254.8 uA elsewhere | ff_hot |
| timing_cap | at least 200 fF | 237.7 fF | ff_cold |
| startup | at most 20 cycles | rests; stops after 2 cycles; 2 cycles elsewhere | ss_cold, ss_cold_nom; ss_room_low; ff_hot_low |
| startup_mc | at most 20 cycles, 30 samples | 1 cycle | tt |
| startup_low_vdd | at most 20 cycles at 1.5 V | rests at ten corners; 5 cycles | ff_hot, ff_hot_low |
| area | at most 10000 um^2 | 5565.7 um^2 | |
| model_rate | at most 25 % | 22.2 % | tt |
| model_idd | at most 25 % | 11.7 % | tt |
| startup_mc_corners (project) | at most 20 cycles, 30 samples | 2 cycles | ff_cold |
| startup_mc_ss_zero (project) | at most 20 cycles, 30 samples | rests in 1 sample of 30 | ss_zero |
| iin_follows_ss_room (project) | ratio at least 1 | void, rests at 50 uA | ss_room |
| rate_ff_cold_low (project) | at least 50 MHz | rests with low R and C; 49.72 MHz with high R and C | ff_cold and ff_cold_rhigh at 1.62 V |
| startup_ff_cold_low (project) | at most 20 cycles | stops after 1 cycle with low R and C; 1 cycle with high R and C | ff_cold and ff_cold_rhigh at 1.62 V |
| rate_span (stretch) | at least 3 | void at nine corners; 4.35 elsewhere | ff_cold |
| rate_sigma (stretch) | at most 0.03 | 0.0288 | tt |

The cell runs at 70.24 MHz and 133.0 uA at tt, where rodnic predicts 54.65 MHz and 117.5 uA. With
pfet_01v8 it rests at ss and -40 C (1.62 V and 1.8 V), at ss, 1.62 V, 27 C and at ff, 1.62 V, -40 C
with low R and C, and at 50 uA at the slow corners and at tt and ff below 0 C. Where it rests stands in the port table above and on
signoff/pending with the recorded attempts.

The low-threshold variant (signoff/nic_osc_lvt_sky130.toml, run of 2026-12-25) is signed off:
SIGNOFF PASS. Its least rate is 56.6 MHz at ss_hot, its greatest current 231.0 uA at ff_hot, and it
starts within 1 cycle at every corner and at 1.5 V, and within 2 cycles in every Monte Carlo sample at
ss_cold, ss_hot, ff_cold and ff_hot. rodnic predicts 66.01 MHz and 146.3 uA against 71.55 MHz and
142.4 uA extracted at tt (7.7 % and 2.7 %). Its stretch rows rate_span and rate_sigma are missed, and
its weaknesses (start-up at ss_cold and 1.5 V holds 20 fF of added capacitance, and another Monte
Carlo seed rests in one sample of 30 at ss_cold) stand on signoff/pending. Its other figures are in
doc/nic_osc.rst.

## rodnic benchmark

Whole process on this machine (8 cores), 2026-12-25, farm-bench medians of three runs at 5b7b56c, each on a
pinned core with other runs on the machine.

| command | time |
|---|---|
| `rodnic/rodnic size --kit sky130` | 16.1 s |
| `rodnic/rodnic size --kit sky130 --pfet lvt --nfet lvt --best` (four topologies) | 74.5 s (one run of 2026-12-25 by `make sizing` on a shared core, not a farm-bench median) |
| `rodnic/rodnic size --kit sg13g2 --best` (four topologies) | 28.2 s |
| `tclsh rodnic/kits/sweep.tcl sky130 2` (four devices, 36 device decks, 4 mismatch decks, 9 well decks, 9 passive decks) | 236 s |
| `tclsh rodnic/kits/sweep.tcl sg13g2 2` (two devices) | 40.7 s |

The predicted figures of the default targets, from `make sizing`: 75.0 MHz and 106.6 uA at tt on sky130
(15.13 uA input, no shortfall at tt), 75.0 MHz and 92.9 uA for the low-threshold variant in the first
alternative topology (14.63 uA input, no shortfall at tt), and 150.0 MHz and 145.9 uA on sg13g2 with
the bodies on the gates in the second alternative (21.56 uA input, no shortfall at tt; the schematic
run of 130.0 MHz and 131.1 uA at tt was of the third alternative, taken under the earlier M4 rule). Every shortfall is in the build's
shortfall.txt and on signoff/pending.
