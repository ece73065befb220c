PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
BUILD := build
SKY := $(BUILD)/sky130
LVT := $(BUILD)/sky130_lvt
PFET_LVT := tests/cases/rodnic/pfet_lvt_variant.tcl
# the studies of the previous cell (n pair on vss) start from its dict as rodnic wrote it
PREVIOUS := tests/cases/rodnic/cell_sky130.tcl
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
TOOLHOME := $(abspath $(BUILD)/home)
CONFIGS := signoff/nic_osc_sky130.toml signoff/nic_osc_lvt_sky130.toml

export PDK_ROOT PDK

.PHONY: repair_attempts all views netlist layout datasheet rings sg13g2_ss_cold startup_tt nic_dc_tt vdd_sweep low_input mirror_fault netlist_lvt layout_lvt headroom_lvt margin_lvt lvt_isolation lvt_attempts lvt_candidates test unit signoff headroom ss_cold attempts margin candidates low_vdd crossing pending clean kits kits_check sizing accuracy

all: sizing netlist layout netlist_lvt layout_lvt

# kit tables, committed with their sweep
KITS := sky130 sg13g2
SWEEP_JOBS ?= 2

kits:
	@for kit in $(KITS); do tclsh rodnic/kits/sweep.tcl $$kit $(SWEEP_JOBS) || exit 1; done

kits_check:
	@mkdir -p $(BUILD)/kits
	@for kit in $(KITS); do \
	    tclsh rodnic/kits/sweep.tcl $$kit $(SWEEP_JOBS) $(BUILD)/kits/$$kit.tcl || exit 1; \
	    cmp -s $(BUILD)/kits/$$kit.tcl rodnic/kits/$$kit.tcl || { echo "rodnic/kits/$$kit.tcl differs from its sweep"; exit 1; }; \
	done
	@echo "kit tables match their sweep"

# rodnic sizings with the default targets, written even where a corner falls short
RODNIC_SOURCES := rodnic/rodnic rodnic/size.tcl rodnic/views.tcl rodnic/dc.tcl rodnic/kits/load.tcl
DEFAULTS := $(BUILD)/rodnic

sizing: $(DEFAULTS)/sky130/nic_osc.pred $(DEFAULTS)/sky130_lvt/nic_osc.pred $(DEFAULTS)/sg13g2/nic_osc.pred

$(DEFAULTS)/sky130/nic_osc.pred: $(RODNIC_SOURCES) rodnic/kits/sky130.tcl
	rodnic/rodnic size --kit sky130 --best --out $(dir $@)

$(DEFAULTS)/sky130_lvt/nic_osc.pred: $(RODNIC_SOURCES) rodnic/kits/sky130.tcl
	rodnic/rodnic size --kit sky130 --pfet lvt --nfet lvt --best --out $(dir $@)

$(DEFAULTS)/sg13g2/nic_osc.pred: $(RODNIC_SOURCES) rodnic/kits/sg13g2.tcl
	rodnic/rodnic size --kit sg13g2 --best --out $(dir $@)

# the sky130 cell: the n pair isolated, and the rate and the low-corner capacitance that keep the bias at 15 uA and C at 11.5 um
SKY_TARGETS := --rate 54.65e6 --cap 237e-15 --body isolated

$(SKY)/sizing.tcl $(SKY)/nic_osc.pred $(SKY)/operating.spice &: $(RODNIC_SOURCES) rodnic/kits/sky130.tcl
	rodnic/rodnic size --kit sky130 $(SKY_TARGETS) --out $(SKY)

$(SKY)/nic_osc.sch $(SKY)/nic_osc.sym &: $(SKY)/sizing.tcl rodnic/views.tcl
	rodnic/rodnic views --sizing $(SKY)/sizing.tcl --out $(SKY)

netlist: $(SKY)/nic_osc.spice $(SKY)/nic_osc.sym $(SKY)/operating.spice

$(SKY)/nic_osc.spice: $(SKY)/nic_osc.sch
	mkdir -p $(TOOLHOME)/.xschem
	HOME=$(TOOLHOME) xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) \
	    -o $(SKY) --netlist_filename nic_osc.spice $<
	test -s $@

layout: $(SKY)/nic_osc.gds

$(SKY)/nic_osc.gds: layout/nic_osc.tcl layout/sky130.tcl $(SKY)/sizing.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/nic_osc.tcl < /dev/null
	test -s $@

# committed views, refreshed from the build
views: $(SKY)/nic_osc.sch $(SKY)/nic_osc.sym $(LVT)/nic_osc.sch $(LVT)/nic_osc.sym
	mkdir -p views/sky130 views/sky130_lvt
	cp $(SKY)/nic_osc.sch $(SKY)/nic_osc.sym views/sky130/
	cp $(LVT)/nic_osc.sch $(LVT)/nic_osc.sym views/sky130_lvt/

# low-threshold variant: rodnic's sizing with the low-threshold nfet on the pair and the n Z mirror and
# pfet_01v8_lvt for every pfet; of the candidates (make lvt_candidates) the 66 MHz target keeps the rate
# row at ss_hot and starts at 1.5 V at every corner
LVT_TARGETS := --pfet lvt --nfet lvt --rate 66e6

$(LVT)/sizing.tcl $(LVT)/nic_osc.pred $(LVT)/operating.spice &: $(RODNIC_SOURCES) rodnic/kits/sky130.tcl
	rodnic/rodnic size --kit sky130 $(LVT_TARGETS) --out $(LVT)

$(LVT)/nic_osc.sch $(LVT)/nic_osc.sym &: $(LVT)/sizing.tcl rodnic/views.tcl
	rodnic/rodnic views --sizing $(LVT)/sizing.tcl --out $(LVT)

netlist_lvt: $(LVT)/nic_osc.spice $(LVT)/nic_osc.sym $(LVT)/operating.spice

$(LVT)/nic_osc.spice: $(LVT)/nic_osc.sch
	mkdir -p $(TOOLHOME)/.xschem
	HOME=$(TOOLHOME) xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) \
	    -o $(LVT) --netlist_filename nic_osc.spice $<
	test -s $@

layout_lvt: $(LVT)/nic_osc.gds

$(LVT)/nic_osc.gds: layout/nic_osc.tcl layout/sky130.tcl $(LVT)/sizing.tcl
	NIC_SIZING=$(LVT)/sizing.tcl NIC_BUILD=$(LVT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/nic_osc.tcl < /dev/null
	test -s $@

# candidates of the variant: rodnic's options, each drawn, extracted and run with 0 to 40 fF on y, g1 and g2,
# start-up at 1.5 V included
LVT_CANDIDATES := default cap258 rate66 rate62 rate58
LVT_OPTIONS_default :=
LVT_OPTIONS_cap258 := --rate 70.23e6 --cap 258e-15
LVT_OPTIONS_rate66 := --rate 66e6
LVT_OPTIONS_rate62 := --rate 62e6
LVT_OPTIONS_rate58 := --rate 58e6
CANDIDATE_DIR := $(BUILD)/lvt_candidates

$(CANDIDATE_DIR)/%/nic_osc.spice: $(RODNIC_SOURCES) rodnic/kits/sky130.tcl layout/nic_osc.tcl layout/sky130.tcl
	rm -rf $(dir $@) && mkdir -p $(dir $@) $(TOOLHOME)/.xschem
	rodnic/rodnic size --kit sky130 --pfet lvt --nfet lvt $(LVT_OPTIONS_$*) --best --out $(dir $@) > $(dir $@)rodnic.txt
	HOME=$(TOOLHOME) xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) \
	    -o $(dir $@) --netlist_filename schematic.spice $(dir $@)nic_osc.sch > $(dir $@)xschem.txt 2>&1
	NIC_SIZING=$(dir $@)sizing.tcl NIC_BUILD=$(dir $@) magic -dnull -noconsole -rcfile $(MAGICRC) layout/nic_osc.tcl \
	    < /dev/null > $(dir $@)magic.txt
	signoff extract signoff/nic_osc_lvt_sky130.toml -D netlist=$(dir $@)schematic.spice -D layout=$(dir $@)nic_osc.gds \
	    -D operating=$(dir $@)operating.spice -D pred=$(dir $@)nic_osc.pred --out $(dir $@)extract --to $(dir $@)

lvt_candidates: $(foreach name,$(LVT_CANDIDATES),$(CANDIDATE_DIR)/$(name)/nic_osc.spice)
	@for name in $(LVT_CANDIDATES); do \
	    folder=$(CANDIDATE_DIR)/$$name; \
	    python3 benches/margin.py $$folder/nic_osc.spice --config signoff/nic_osc_lvt_sky130.toml --ladder 0,10,20,40 \
	        --startup -D operating=$$folder/operating.spice -D pred=$$folder/nic_osc.pred --out $$folder/margin -j $(MARGIN_JOBS) > $$folder/margin.txt || exit 1; \
	    echo "== $$name: $$(cat $$folder/rodnic.txt)"; cat $$folder/margin.txt; \
	done

test: unit kits_check sizing rings signoff startup_tt low_input mirror_fault nic_dc_tt vdd_sweep

unit: netlist
	python3 -m unittest discover -s tests -p 'test_*.py'
	tclsh rodnic/tests/all.tcl

signoff: netlist layout netlist_lvt layout_lvt
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# guard rings of both sky130 layouts
rings: layout layout_lvt
	python3 checks/rings.py --kit sky130 $(SKY)/nic_osc.gds nic_osc
	python3 checks/rings.py --kit sky130 $(LVT)/nic_osc.gds nic_osc

# the DC characteristic at x on the extracted cell at tt, where it must cross zero current on a negative slope,
# its slope against two operating points and its first turning point against a transient with a slow current ramp
NIC_DC_TT := $(BUILD)/nic_dc_tt

nic_dc_tt: netlist layout
	rm -rf $(NIC_DC_TT)
	signoff sim benches/dc_sky130.toml nic_dc --corner tt --samples 0 --out $(NIC_DC_TT) > $(NIC_DC_TT).txt 2>&1 || true
	python3 benches/figure.py negative_at_zero $(NIC_DC_TT)/spec/nic_dc/tt --min 1
	python3 benches/figure.py r_neg_kohm $(NIC_DC_TT)/spec/nic_dc/tt --max 0
	signoff sim benches/sweep_sky130.toml nic_dc_points --corner tt --samples 0 --out $(NIC_DC_TT)/points \
	    > $(NIC_DC_TT)/points.txt 2>&1 || true
	python3 benches/agree.py r_neg_kohm $(NIC_DC_TT)/spec/nic_dc/tt slope_points_kohm $(NIC_DC_TT)/points/spec/nic_dc_points/tt \
	    --reference-log run.log --within 10
	signoff sim benches/sweep_sky130.toml nic_dc_ramp --corner tt --samples 0 --out $(NIC_DC_TT)/ramp \
	    > $(NIC_DC_TT)/ramp.txt 2>&1 || true
	python3 benches/agree.py i_turn_ramp_ua $(NIC_DC_TT)/ramp/spec/nic_dc_ramp/tt i_turn_ua $(NIC_DC_TT)/spec/nic_dc/tt \
	    --occurrence 1 --within 10
	python3 benches/agree.py v_turn_ramp_v $(NIC_DC_TT)/ramp/spec/nic_dc_ramp/tt v_turn_v $(NIC_DC_TT)/spec/nic_dc/tt \
	    --occurrence 1 --within 2

# rate against supply on the extracted variant at tt, where the named cell rests at 1.5 V, and its lowest
# point against the osc bench run at 1.5 V
VDD_SWEEP := $(BUILD)/vdd_sweep
VARIANT_DEFINES := -D netlist=$(LVT)/nic_osc.spice -D layout=$(LVT)/nic_osc.gds -D operating=$(LVT)/operating.spice

vdd_sweep: netlist_lvt layout_lvt
	rm -rf $(VDD_SWEEP) && mkdir -p $(VDD_SWEEP)
	signoff sim benches/sweep_sky130.toml vdd_sweep --corner tt --samples 0 $(VARIANT_DEFINES) \
	    --out $(VDD_SWEEP)/sweep > $(VDD_SWEEP)/sweep.txt 2>&1 || true
	signoff sim signoff/nic_osc_lvt_sky130.toml osc --corner tt --samples 0 --at vdd=1.5 \
	    --out $(VDD_SWEEP)/osc > $(VDD_SWEEP)/osc.txt 2>&1 || true
	python3 benches/figure.py slope_pct_per_v $(VDD_SWEEP)/sweep/spec/vdd_sweep/tt
	python3 benches/agree.py rate_low_mhz $(VDD_SWEEP)/sweep/spec/vdd_sweep/tt rate_mhz $(VDD_SWEEP)/osc/spec/osc/tt_vdd_1.5 \
	    --within 2

# the default sg13g2 sizing before layout: its schematic, with rodnic's well junctions added in the cell,
# at ss_cold with osc at the corner's 1.08 V and start-up at 1.0 V
SG13G2_SCHEMATIC := $(BUILD)/sg13g2_schematic
SG13G2_XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

sg13g2_ss_cold: $(DEFAULTS)/sg13g2/nic_osc.pred
	rm -rf $(SG13G2_SCHEMATIC) && mkdir -p $(SG13G2_SCHEMATIC)/home/.xschem
	cp $(DEFAULTS)/sg13g2/nic_osc.sch $(DEFAULTS)/sg13g2/nic_osc.sym $(DEFAULTS)/sg13g2/junctions.spice $(SG13G2_SCHEMATIC)/
	HOME=$(abspath $(SG13G2_SCHEMATIC)/home) xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    --rcfile $(SG13G2_XSCHEMRC) -o $(SG13G2_SCHEMATIC) --netlist_filename nic_osc.spice \
	    $(SG13G2_SCHEMATIC)/nic_osc.sch > $(SG13G2_SCHEMATIC)/xschem.txt 2>&1
	python3 -c 'import sys; sys.path.insert(0, "benches"); import accuracy; \
	    print(accuracy.add_junctions(sys.argv[1], sys.argv[2])[0])' $(SG13G2_SCHEMATIC) $(SG13G2_SCHEMATIC)/nic_osc.spice
	signoff sim benches/schematic_sg13g2.toml osc --schematic --samples 0 --corner ss_cold \
	    --out $(SG13G2_SCHEMATIC)/osc 2>&1 | tee $(SG13G2_SCHEMATIC)/osc.txt
	signoff sim benches/schematic_sg13g2.toml startup --schematic --samples 0 --corner ss_cold --at vdd=1.0 \
	    --out $(SG13G2_SCHEMATIC)/startup 2>&1 | tee $(SG13G2_SCHEMATIC)/startup.txt

# datasheets of both sky130 cells from their extracted layouts at every corner, with plots
DATASHEET := $(BUILD)/datasheet
DATASHEET_JOBS ?= 4
DATASHEET_RUN = make datasheet of $(shell date +%F) at $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD || echo ' with uncommitted changes')

define sheet
	rm -rf $(DATASHEET)/$(1) && mkdir -p $(DATASHEET)/$(1)
	signoff sim $(2) osc startup cap iin_sweep --samples 0 -j $(DATASHEET_JOBS) $(3) \
	    --out $(DATASHEET)/$(1)/cell > $(DATASHEET)/$(1)/cell.txt 2>&1 || true
	signoff sim benches/dc_sky130.toml nic_dc --samples 0 -j $(DATASHEET_JOBS) $(3) \
	    --out $(DATASHEET)/$(1)/dc > $(DATASHEET)/$(1)/dc.txt 2>&1 || true
	signoff sim benches/sweep_sky130.toml vdd_sweep --samples 0 -j $(DATASHEET_JOBS) $(3) \
	    --out $(DATASHEET)/$(1)/sweep > $(DATASHEET)/$(1)/sweep.txt 2>&1 || true
	python3 benches/datasheet.py --config $(2) --cell $(DATASHEET)/$(1)/cell --dc $(DATASHEET)/$(1)/dc \
	    --sweep $(DATASHEET)/$(1)/sweep --title "$(4)" --run "$(DATASHEET_RUN)" --out doc/$(1).rst --plots doc/plots
endef

datasheet: netlist layout netlist_lvt layout_lvt
	$(call sheet,nic_osc_sky130,signoff/nic_osc_sky130.toml,,nic_osc on sky130: datasheet)
	$(call sheet,nic_osc_lvt_sky130,signoff/nic_osc_lvt_sky130.toml,$(VARIANT_DEFINES),nic_osc on sky130 with low-threshold devices: datasheet)

# osc at a third of the design input current at ss_hot on the extracted cell
LOW_INPUT := $(BUILD)/low_input

low_input: netlist layout
	rm -rf $(LOW_INPUT)
	signoff sim signoff/nic_osc_sky130.toml osc --corner ss_hot --samples 0 \
	    --at iin_nom=$$(awk '$$1 == "iin_ua" {printf "%.4ge-6", $$3 / 3}' $(SKY)/nic_osc.pred) \
	    --out $(LOW_INPUT) > $(LOW_INPUT).txt 2>&1 || true
	python3 benches/figure.py rate_mhz $$(ls -d $(LOW_INPUT)/spec/osc/ss_hot_iin_nom_* | grep -v _vdd_)

# start-up at tt on the extracted cell
STARTUP_TT := $(BUILD)/startup_tt

startup_tt: netlist layout
	rm -rf $(STARTUP_TT)
	signoff sim signoff/nic_osc_sky130.toml startup --corner tt --samples 0 --at vdd=1.8 --out $(STARTUP_TT) \
	    > $(STARTUP_TT).txt 2>&1 || true
	python3 benches/figure.py cycles $(STARTUP_TT)/spec/startup/tt_vdd_1.8 --max 20

# the mirror fault on a copy of the sizing, where nic_dc must find no negative slope through zero current at any
# corner, and the cell itself, where it must find one at tt
FAULT := $(BUILD)/mirror_fault
DC_CORNERS = $(shell python3 -c 'import sys; sys.path.insert(0, "benches"); import config; \
    print(" ".join(corner["name"] for corner in config.corners("benches/dc_sky130.toml")))')
DC_JOBS ?= 2

mirror_fault: netlist tests/faults/mirror_ratio.patch
	rm -rf $(FAULT)
	mkdir -p $(FAULT)/copy/$(SKY) $(TOOLHOME)/.xschem
	cp $(SKY)/sizing.tcl $(FAULT)/copy/$(SKY)/
	patch -s -p1 -d $(FAULT)/copy < tests/faults/mirror_ratio.patch
	rodnic/rodnic views --sizing $(FAULT)/copy/$(SKY)/sizing.tcl --out $(FAULT)
	HOME=$(TOOLHOME) xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) \
	    -o $(FAULT) --netlist_filename nic_osc.spice $(FAULT)/nic_osc.sch > $(FAULT)/xschem.txt 2>&1
	signoff sim benches/dc_sky130.toml nic_dc --schematic --samples 0 -D netlist=$(FAULT)/nic_osc.spice -j $(DC_JOBS) \
	    --out $(FAULT)/dc > $(FAULT)/dc.txt 2>&1 || true
	python3 benches/figure.py negative_at_zero $(foreach corner,$(DC_CORNERS),$(FAULT)/dc/spec/nic_dc/$(corner)) --max 0
	signoff sim benches/dc_sky130.toml nic_dc --schematic --samples 0 --corner tt --out $(FAULT)/cell > $(FAULT)/cell.txt 2>&1 || true
	python3 benches/figure.py negative_at_zero $(FAULT)/cell/spec/nic_dc/tt --min 1

TYPED := $(BUILD)/attempts/baseline/nic_osc.spice

$(TYPED): $(SKY)/sizing.tcl schematic/sky130/attempts/netlist.tcl schematic/sky130/attempts/load.tcl schematic/sky130/attempts/baseline.tcl
	mkdir -p $(dir $@)
	tclsh schematic/sky130/attempts/netlist.tcl $(SKY)/sizing.tcl schematic/sky130/attempts/baseline.tcl > $@

headroom: $(TYPED)
	mkdir -p $(BUILD)/headroom
	python3 benches/headroom.py $(TYPED) --config signoff/nic_osc_sky130.toml --iin 15u | tee $(BUILD)/headroom/iin.txt
	python3 benches/headroom.py $(TYPED) --config signoff/nic_osc_sky130.toml --iin 5u | tee $(BUILD)/headroom/iin_third.txt

ss_cold: netlist
	mkdir -p $(BUILD)/ss_cold
	signoff sim signoff/nic_osc_sky130.toml osc --corner ss_cold --schematic --samples 0 --out $(BUILD)/ss_cold/osc | tee $(BUILD)/ss_cold/osc.txt
	signoff sim signoff/nic_osc_sky130.toml startup --corner ss_cold --schematic --samples 0 --at vdd=1.5 --out $(BUILD)/ss_cold/startup | tee $(BUILD)/ss_cold/startup.txt

ATTEMPTS := baseline isolated reference density tenth lvt

attempts: $(PREVIOUS)
	@for attempt in $(ATTEMPTS); do \
	    folder=$(BUILD)/attempts/$$attempt; mkdir -p $$folder; \
	    tclsh schematic/sky130/attempts/netlist.tcl $(PREVIOUS) schematic/sky130/attempts/$$attempt.tcl > $$folder/nic_osc.spice || exit 1; \
	    signoff sim signoff/nic_osc_sky130.toml osc --corner ss_cold --schematic --samples 0 -D netlist=$$folder/nic_osc.spice \
	        --out $$folder/osc > $$folder/osc.txt 2>&1; \
	    signoff sim signoff/nic_osc_sky130.toml startup --corner ss_cold --schematic --samples 0 --at vdd=1.5 -D netlist=$$folder/nic_osc.spice \
	        --out $$folder/startup > $$folder/startup.txt 2>&1; \
	    echo "== $$attempt"; grep -h "^osc\|^startup" $$folder/osc.txt $$folder/startup.txt || true; \
	done

# extracted cell with added capacitance on y, g1 and g2
MARGIN_JOBS ?= 4

margin: netlist layout
	mkdir -p $(BUILD)/margin
	signoff extract signoff/nic_osc_sky130.toml --out $(BUILD)/margin/extract --to $(BUILD)/margin
	python3 benches/margin.py $(BUILD)/margin/nic_osc.spice --config signoff/nic_osc_sky130.toml \
	    --out $(BUILD)/margin -j $(MARGIN_JOBS) | tee $(BUILD)/margin/table.txt

$(LVT)/typed.spice: $(LVT)/sizing.tcl schematic/sky130/attempts/netlist.tcl schematic/sky130/attempts/load.tcl schematic/sky130/attempts/baseline.tcl
	tclsh schematic/sky130/attempts/netlist.tcl $(LVT)/sizing.tcl schematic/sky130/attempts/baseline.tcl > $@

headroom_lvt: $(LVT)/typed.spice
	mkdir -p $(BUILD)/headroom
	python3 benches/headroom.py $(LVT)/typed.spice --pfet lvt --nfet lvt --config signoff/nic_osc_lvt_sky130.toml \
	    --iin $$(awk '$$1 == "iin_ua" {print $$3 "u"}' $(LVT)/nic_osc.pred) | tee $(BUILD)/headroom/lvt.txt

margin_lvt: netlist_lvt layout_lvt
	mkdir -p $(BUILD)/margin_lvt
	signoff extract signoff/nic_osc_lvt_sky130.toml --out $(BUILD)/margin_lvt/extract --to $(BUILD)/margin_lvt
	python3 benches/margin.py $(BUILD)/margin_lvt/nic_osc.spice --config signoff/nic_osc_lvt_sky130.toml --ladder 0,10,20,40,80 \
	    --startup --out $(BUILD)/margin_lvt -j $(MARGIN_JOBS) | tee $(BUILD)/margin_lvt/table.txt

# the generator draws no deep n-well, so an isolated n pair ties the bodies of the g1 nfets to their sources in
# the extracted netlist and adds 15 fF of estimated p-well junction on each of y and x
ISOLATE := '$$1 ~ /^X/ && $$6 ~ /nfet_01v8$$/ && $$3 == "g1" { $$5 = $$4 } \
    /^\.ends/ { print "Cwell_y y vss 15f"; print "Cwell_x x vss 15f" } { print }'

# the earlier pfet-lvt variant's n pair on vss and in isolated p-wells, typed netlists at every corner
lvt_isolation: $(PFET_LVT)
	@for attempt in baseline isolated; do \
	    folder=$(BUILD)/lvt_isolation/$$attempt; mkdir -p $$folder; \
	    tclsh schematic/sky130/attempts/netlist.tcl $(PFET_LVT) schematic/sky130/attempts/$$attempt.tcl \
	        > $$folder/nic_osc.spice || exit 1; \
	    signoff sim signoff/nic_osc_lvt_sky130.toml osc startup --schematic --samples 0 -D netlist=$$folder/nic_osc.spice \
	        -j $(MARGIN_JOBS) --out $$folder/runs > $$folder/runs.txt 2>&1; \
	    echo "== $$attempt"; grep -h "^osc\|^startup" $$folder/runs.txt | sed 's/; see .*//'; \
	done
	mkdir -p $(BUILD)/lvt_isolation/extracted
	awk $(ISOLATE) $(BUILD)/margin_lvt/nic_osc.spice > $(BUILD)/lvt_isolation/extracted/nic_osc.spice
	signoff sim signoff/nic_osc_lvt_sky130.toml osc startup --schematic --samples 0 \
	    -D netlist=$(BUILD)/lvt_isolation/extracted/nic_osc.spice -j $(MARGIN_JOBS) --out $(BUILD)/lvt_isolation/extracted/runs \
	    | grep "^osc\|^startup" | sed 's/; see .*//'

# attempts drawn and extracted: candidates of the crossing repair and the start-up attempts at 1.5 V
ATTEMPT_DIR := schematic/sky130/attempts
CANDIDATES := baseline repair_previous repair_cap repair_zmirror repair_small_cap repair_nz
LOW_VDD_ATTEMPTS := tenth isolated wide_isolated
LOW_VDD_CORNERS := tt,ss_cold,ff_cold,ff_hot

.SECONDARY:

# draw: base sizing dict, configuration
define draw
	mkdir -p $(dir $@)
	tclsh $(ATTEMPT_DIR)/sizing.tcl $(1) $(ATTEMPT_DIR)/$*.tcl > $(dir $@)sizing.tcl
	tclsh $(ATTEMPT_DIR)/netlist.tcl $(dir $@)sizing.tcl $(ATTEMPT_DIR)/baseline.tcl > $(dir $@)typed.spice
	NIC_SIZING=$(dir $@)sizing.tcl NIC_BUILD=$(dir $@) magic -dnull -noconsole -rcfile $(MAGICRC) layout/nic_osc.tcl \
	    < /dev/null > $(dir $@)magic.txt
	signoff extract $(2) -D netlist=$(dir $@)typed.spice -D layout=$(dir $@)nic_osc.gds \
	    --out $(dir $@)extract --to $(dir $@)
endef

$(BUILD)/drawn/%/nic_osc.spice: $(PREVIOUS) $(ATTEMPT_DIR)/%.tcl layout/nic_osc.tcl layout/sky130.tcl
	$(call draw,$(PREVIOUS),signoff/nic_osc_sky130.toml)

# attempts at the misses of the repaired cell, drawn from its own dict
REPAIR_ATTEMPTS := iso_cap12 iso_double_n iso_double_nz iso_quarter iso_wide_n iso_bias iso_bias_n iso_r3 iso_bias_short iso_ref iso_k4
REPAIR_CORNERS := ss_hot,tt,ff_hot,tt_cold,ff_cold_low,ss_cold_nom,ss_room_low

$(BUILD)/repair/%/nic_osc.spice: $(SKY)/sizing.tcl $(ATTEMPT_DIR)/%.tcl layout/nic_osc.tcl layout/sky130.tcl
	$(call draw,$(SKY)/sizing.tcl,signoff/nic_osc_sky130.toml)

repair_attempts: $(foreach name,$(REPAIR_ATTEMPTS),$(BUILD)/repair/$(name)/nic_osc.spice)
	@for name in $(REPAIR_ATTEMPTS); do \
	    folder=$(BUILD)/repair/$$name; \
	    signoff sim signoff/nic_osc_sky130.toml osc startup --corner $(REPAIR_CORNERS) --schematic --samples 0 \
	        -D netlist=$$folder/nic_osc.spice -j $(MARGIN_JOBS) --out $$folder/run > $$folder/run.txt 2>&1; \
	    signoff sim signoff/nic_osc_sky130.toml osc --corner ss_room --at iin_nom=50e-6 --schematic --samples 0 \
	        -D netlist=$$folder/nic_osc.spice --out $$folder/top > $$folder/top.txt 2>&1; \
	    signoff sim signoff/nic_osc_sky130.toml osc startup --corner ff_cold,ff_cold_rhigh --at vdd=1.62 --schematic \
	        --samples 0 -D netlist=$$folder/nic_osc.spice -j $(MARGIN_JOBS) --out $$folder/cold_low > $$folder/cold_low.txt 2>&1; \
	    echo "== $$name"; grep -h "^osc\|^startup" $$folder/run.txt $$folder/top.txt $$folder/cold_low.txt | sed 's/; see .*//'; \
	done

$(BUILD)/drawn/%_isolated/nic_osc.spice: $(BUILD)/drawn/%/nic_osc.spice
	mkdir -p $(dir $@)
	tclsh $(ATTEMPT_DIR)/sizing.tcl $(dir $<)sizing.tcl $(ATTEMPT_DIR)/isolated.tcl > $(dir $@)sizing.tcl
	tclsh $(ATTEMPT_DIR)/netlist.tcl $(dir $@)sizing.tcl $(ATTEMPT_DIR)/baseline.tcl > $(dir $@)typed.spice
	awk $(ISOLATE) $< > $@

$(BUILD)/drawn/isolated/nic_osc.spice: $(BUILD)/drawn/baseline_isolated/nic_osc.spice
	mkdir -p $(dir $@)
	cp $(dir $<)* $(dir $@)

# attempts on the earlier pfet-lvt variant (nfet_01v8 throughout), drawn from its own dict
LVT_ATTEMPTS := lvt_bias lvt_cap lvt_ppair lvt_zgain

$(BUILD)/drawn_lvt/%/nic_osc.spice: $(PFET_LVT) $(ATTEMPT_DIR)/%.tcl layout/nic_osc.tcl layout/sky130.tcl
	$(call draw,$(PFET_LVT),signoff/nic_osc_lvt_sky130.toml)

lvt_attempts: $(foreach name,$(LVT_ATTEMPTS),$(BUILD)/drawn_lvt/$(name)/nic_osc.spice)
	@for name in $(LVT_ATTEMPTS); do \
	    folder=$(BUILD)/drawn_lvt/$$name; \
	    python3 benches/margin.py $$folder/nic_osc.spice --config signoff/nic_osc_lvt_sky130.toml --ladder 0,40 \
	        --out $$folder/margin -j $(MARGIN_JOBS) > $$folder/margin.txt || exit 1; \
	    signoff sim signoff/nic_osc_lvt_sky130.toml startup --schematic --samples 0 -D netlist=$$folder/nic_osc.spice \
	        -j $(MARGIN_JOBS) --out $$folder/startup > $$folder/startup.txt 2>&1; \
	    echo "== $$name"; cat $$folder/margin.txt; grep -h "^startup" $$folder/startup.txt | sed 's/; see .*//'; \
	done

candidates: $(foreach name,$(CANDIDATES),$(BUILD)/drawn/$(name)/nic_osc.spice)
	@for name in $(CANDIDATES); do \
	    folder=$(BUILD)/drawn/$$name; \
	    python3 benches/margin.py $$folder/nic_osc.spice --ladder 0,40 --out $$folder/margin -j $(MARGIN_JOBS) \
	        > $$folder/margin.txt || exit 1; \
	    echo "== $$name"; cat $$folder/margin.txt; \
	done

low_vdd: $(foreach name,$(LOW_VDD_ATTEMPTS),$(BUILD)/drawn/$(name)/nic_osc.spice)
	@for name in $(LOW_VDD_ATTEMPTS); do \
	    folder=$(BUILD)/drawn/$$name; \
	    signoff sim signoff/nic_osc_sky130.toml osc startup --corner $(LOW_VDD_CORNERS) --schematic --samples 0 \
	        -D netlist=$$folder/nic_osc.spice -j $(MARGIN_JOBS) --out $$folder/low_vdd > $$folder/low_vdd.txt 2>&1; \
	    python3 benches/headroom.py $$folder/typed.spice --iin 15u > $$folder/headroom.txt || exit 1; \
	    echo "== $$name"; grep -h "^osc\|^startup" $$folder/low_vdd.txt | sed 's/; see .*//'; cat $$folder/headroom.txt; \
	done

# crossing study and wire resistance, outside CI
CROSSING := benches/crossing_sky130.toml
CROSSING_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot,ff_hot_low,ss_hot_rlow,ff_cold_rhigh,ff_hot_rhigh,ss_cold_rlow,ff_cold_low
RC_CORNERS := tt,ss_hot,ss_hot_rlow,ff_hot_low

crossing: netlist layout
	mkdir -p $(BUILD)/crossing
	signoff extract $(CROSSING) --out $(BUILD)/crossing/extract_c --to $(BUILD)/crossing/c
	signoff sim $(CROSSING) osc --schematic --samples 0 -D netlist=$(BUILD)/crossing/c/nic_osc.spice \
	    --corner $(CROSSING_CORNERS) -j $(MARGIN_JOBS) --out $(BUILD)/crossing/osc_c | tee $(BUILD)/crossing/osc_c.txt
	signoff sim $(CROSSING) startup --schematic --samples 0 -D netlist=$(BUILD)/crossing/c/nic_osc.spice \
	    --corner $(CROSSING_CORNERS) -j $(MARGIN_JOBS) --out $(BUILD)/crossing/ramp_default | tee $(BUILD)/crossing/ramp_default.txt
	@for ramp in 1e-6 1e-5; do \
	    signoff sim $(CROSSING) startup --schematic --samples 0 -D netlist=$(BUILD)/crossing/c/nic_osc.spice \
	        --corner $(CROSSING_CORNERS) --at ramp=$$ramp -j $(MARGIN_JOBS) --out $(BUILD)/crossing/ramp_$$ramp \
	        | tee $(BUILD)/crossing/ramp_$$ramp.txt; \
	done
	signoff extract $(CROSSING) -D parasitics=rc --out $(BUILD)/crossing/extract_rc --to $(BUILD)/crossing/rc
	signoff sim $(CROSSING) osc startup --schematic --samples 0 -D netlist=$(BUILD)/crossing/rc/nic_osc.spice \
	    --corner $(RC_CORNERS) -j $(MARGIN_JOBS) --out $(BUILD)/crossing/rc_runs | tee $(BUILD)/crossing/rc_runs.txt

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

# rodnic's prediction against the osc bench at tt over the target grid, outside CI
ACCURACY_JOBS ?= 4

accuracy:
	python3 benches/accuracy.py benches/accuracy_grid.toml --out $(BUILD)/accuracy -j $(ACCURACY_JOBS)
