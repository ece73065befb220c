# rodnic

rodnic builds rate-coded neuron cells for spiking networks. The central block is `nic_osc`, a
current-controlled relaxation oscillator whose rate follows its input current. It is the NIC
oscillator of CMOS Implementation of Low-power Oscillators Based on the Modified Fabre-Normand
Current Conveyor: a translinear conveyor with simple Z mirrors, a passive R that sets the negative
slope at the timing node, and a grounded timing capacitor there. The first cell is on sky130
(nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po, 1.8 V). Its design and sizing are in
doc/nic_osc.rst, and its design review in doc/design_review.rst.

| port | function |
|---|---|
| vdd | supply, 1.8 V |
| vss | ground and substrate |
| iin | control current, 14 uA nominal, 4.67 uA to 46.7 uA |
| x | timing node |
| out | full-swing rate output |

## Building and testing

    make        # netlist the schematic with xschem, draw the layout with Magic
    make test   # unit tests, then `signoff run` on every configuration

`.ci/run` installs what is missing, prints signoff/pending and calls `make test`. Other targets are
`make headroom` (the headroom table of the sizing document), `make ss_cold` and `make attempts` (the
schematic runs at ss_cold), `make margin` (the extracted cell with capacitance added on y, g1 and g2)
and `make pending`. Built files go to build/.

## Tools

ngspice, xschem, magic, netgen, klayout, tclsh with tcllib, python3, make and patch, with the sky130A
kit under $PDK_ROOT. The project's sign-off is the `signoff` command, run on
signoff/nic_osc_sky130.toml. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands on signoff/pending, which lists every row, cell, view and
fault of the specification that is not built or not met, with its reason and best figure.

## Results

RESULTS_TABLE
