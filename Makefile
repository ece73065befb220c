PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
BUILD := build
SKY := $(BUILD)/sky130
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
TOOLHOME := $(abspath $(BUILD)/home)
CONFIGS := signoff/nic_osc_sky130.toml

export PDK_ROOT PDK

.PHONY: all netlist layout test unit signoff headroom ss_cold attempts margin pending clean

all: netlist layout

netlist: $(SKY)/nic_osc.spice

$(SKY)/nic_osc.spice: schematic/sky130/nic_osc.sch schematic/sky130/nic_osc.sym
	mkdir -p $(SKY) $(TOOLHOME)/.xschem
	HOME=$(TOOLHOME) xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) \
	    -o $(SKY) --netlist_filename nic_osc.spice schematic/sky130/nic_osc.sch
	test -s $@

layout: $(SKY)/nic_osc.gds

$(SKY)/nic_osc.gds: layout/nic_osc.tcl layout/sky130.tcl layout/sky130/sizing.tcl
	mkdir -p $(SKY)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/nic_osc.tcl < /dev/null
	test -s $@

test: unit signoff

unit:
	python3 -m unittest discover -s tests -p 'test_*.py'

signoff: netlist layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

TYPED := $(BUILD)/attempts/baseline/nic_osc.spice

$(TYPED): layout/sky130/sizing.tcl schematic/sky130/attempts/netlist.tcl schematic/sky130/attempts/baseline.tcl
	mkdir -p $(dir $@)
	tclsh schematic/sky130/attempts/netlist.tcl layout/sky130/sizing.tcl schematic/sky130/attempts/baseline.tcl > $@

headroom: $(TYPED)
	mkdir -p $(BUILD)/headroom
	python3 benches/headroom.py $(TYPED) --iin 15u | tee $(BUILD)/headroom/iin.txt
	python3 benches/headroom.py $(TYPED) --iin 5u | tee $(BUILD)/headroom/iin_third.txt

ss_cold: netlist
	mkdir -p $(BUILD)/ss_cold
	signoff sim signoff/nic_osc_sky130.toml osc --corner ss_cold --schematic --samples 0 --out $(BUILD)/ss_cold/osc | tee $(BUILD)/ss_cold/osc.txt
	signoff sim signoff/nic_osc_sky130.toml startup --corner ss_cold --schematic --samples 0 --at vdd=1.5 --out $(BUILD)/ss_cold/startup | tee $(BUILD)/ss_cold/startup.txt

ATTEMPTS := baseline isolated reference density lvt

attempts:
	@for attempt in $(ATTEMPTS); do \
	    folder=$(BUILD)/attempts/$$attempt; mkdir -p $$folder; \
	    tclsh schematic/sky130/attempts/netlist.tcl layout/sky130/sizing.tcl schematic/sky130/attempts/$$attempt.tcl > $$folder/nic_osc.spice || exit 1; \
	    signoff sim signoff/nic_osc_sky130.toml osc --corner ss_cold --schematic --samples 0 -D netlist=$$folder/nic_osc.spice \
	        --out $$folder/osc > $$folder/osc.txt 2>&1; \
	    signoff sim signoff/nic_osc_sky130.toml startup --corner ss_cold --schematic --samples 0 --at vdd=1.5 -D netlist=$$folder/nic_osc.spice \
	        --out $$folder/startup > $$folder/startup.txt 2>&1; \
	    echo "== $$attempt"; grep -h "^osc\|^startup" $$folder/osc.txt $$folder/startup.txt || true; \
	done

# extracted cell with added capacitance on y, g1 and g2
MARGIN_FF := 20 40 80
MARGIN_CORNERS := tt ss_hot ff_hot

margin: layout
	signoff extract signoff/nic_osc_sky130.toml
	@for added in $(MARGIN_FF); do \
	    folder=$(BUILD)/margin/c$$added; mkdir -p $$folder; \
	    awk -v c=$$added '/^\.ends/ { for (i = 1; i <= 3; i++) print "Cmargin" i " " (i == 1 ? "y" : "g" (i - 1)) " vss " c "f" } { print }' \
	        $(BUILD)/extracted/nic_osc.spice > $$folder/nic_osc.spice; \
	    for corner in $(MARGIN_CORNERS); do \
	        signoff sim signoff/nic_osc_sky130.toml osc --corner $$corner --schematic --samples 0 -D netlist=$$folder/nic_osc.spice \
	            --out $$folder/$$corner > $$folder/$$corner.txt 2>&1; \
	        echo "$$added fF on y, g1 and g2: $$(grep -h "^osc" $$folder/$$corner.txt | sed 's/; see.*//')"; \
	    done; \
	done

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
