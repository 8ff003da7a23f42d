ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the ihp-sg13g2 kit)
endif
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON_EXE ?= python3

KIT := $(PDK_ROOT)/$(PDK)/libs.tech
XSCHEM := xschem -n -s -q -x --rcfile $(KIT)/xschem/xschemrc --tcl 'set undo_type memory'
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc

CELLS := ldo_pass ldo
LAYOUTS := ldo_pass ldo
BENCHES := tb_pass_vg tb_ldo_dc tb_ldo_iq tb_ldo_tian tb_ldo_startup tb_ldo_psrr tb_ldo_short tb_ldo_release tb_ldo_loadstep tb_ldo_linestep

# the regulator's parts, each drawn by its own script in build/mag/ldo
LDO_PARTS := ldo_core ldo_amp ldo_aid ldo_divider ldo_trip ldo_caps ldo_caps_sense
LAYOUT_LIB := ip/ldo/layout/layout.tcl ip/ldo/layout/tiles.tcl ip/ldo/layout/rows.tcl ip/ldo/layout/shields.tcl \
	ip/ldo/layout/resistors.tcl ip/ldo/layout/caps.tcl

NETLISTS := $(CELLS:%=build/netlist/%.spice)
DECKS := $(BENCHES:%=build/benches/%.spice)
GDS := $(LAYOUTS:%=build/gds/%.gds)
NOTES := ip/ldo/schematic_check.md ip/ldo/loop_check.md ip/ldo/layout_check.md

all: $(NETLISTS) $(DECKS) $(GDS) build/extracted/ldo.spice

# sized schematic: template + sizing.toml, with the symbol copied beside it so that
# xschem takes the port order from the symbol
$(CELLS:%=build/sch/%.sch): build/sch/%.sch: ip/ldo/xschem/%.sch ip/ldo/xschem/%.sym ip/ldo/sizing.toml thumbrule/xschem.py thumbrule/kit.toml
	thumbrule schematic ip/ldo/sizing.toml $< --out $(@D)

build/netlist/%.spice: build/sch/%.sch $(CELLS:%=build/sch/%.sch)
	@mkdir -p $(@D) $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/build/sch $(XSCHEM) --tcl 'set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || (echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1)

# benches find the cells' symbols (and so the sized schematics) in build/sch
build/benches/%.spice: benches/%.sch $(CELLS:%=build/sch/%.sch) $(NETLISTS)
	@mkdir -p $(@D) $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/build/sch $(XSCHEM) -o $(@D) -N $(@F) $<
	cp $(KIT)/ngspice/.spiceinit $(@D)/.spiceinit

build/gds/%.gds: ip/ldo/layout/%.tcl ip/ldo/layout/layout.tcl ip/ldo/layout/sizing_tcl.py ip/ldo/layout/add_layers.py ip/ldo/sizing.toml ip/ldo/kit_file.py thumbrule/kit.toml
	@mkdir -p build/mag/$* $(@D)
	rm -f build/mag/$*/*.mag build/mag/$*/*.gds
	$(PYTHON_EXE) ip/ldo/layout/sizing_tcl.py ip/ldo/sizing.toml build/mag/$*/sizing.tcl
	cd build/mag/$* && $(MAGIC) ../../../$< </dev/null >magic.log 2>&1 || (tail -30 magic.log; exit 1)
	@test -s build/mag/$*/$*.gds || (grep -i -A3 error build/mag/$*/magic.log; echo "magic wrote no GDS for $*"; exit 1)
	$(PYTHON_EXE) ip/ldo/layout/add_layers.py build/mag/$*/$*.gds $@

build/mag/ldo/sizing.tcl: ip/ldo/sizing.toml ip/ldo/layout/sizing_tcl.py ip/ldo/kit_file.py thumbrule/kit.toml
	@mkdir -p $(@D)
	$(PYTHON_EXE) ip/ldo/layout/sizing_tcl.py ip/ldo/sizing.toml $@

build/mag/ldo/devices.tcl: ip/ldo/xschem/place_ldo.py ip/ldo/layout/devices_tcl.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) ip/ldo/layout/devices_tcl.py $@

$(LDO_PARTS:%=build/mag/ldo/%.mag): build/mag/ldo/%.mag: ip/ldo/layout/%.tcl $(LAYOUT_LIB) build/mag/ldo/sizing.tcl build/mag/ldo/devices.tcl
	cd build/mag/ldo && $(MAGIC) ../../../$< </dev/null >$*.log 2>&1 || (tail -30 $*.log; exit 1)
	@test -s build/mag/ldo/$*.gds || (grep -i -B2 -A3 error build/mag/ldo/$*.log | tail -30; echo "magic wrote no GDS for $*"; exit 1)

# the top cell places the parts and the pass stage and routes them
build/gds/ldo.gds: ip/ldo/layout/ldo.tcl $(LAYOUT_LIB) $(LDO_PARTS:%=build/mag/ldo/%.mag) build/gds/ldo_pass.gds ip/ldo/layout/add_layers.py
	@mkdir -p $(@D)
	cd build/mag/ldo && $(MAGIC) ../../../$< </dev/null >ldo.log 2>&1 || (tail -30 ldo.log; exit 1)
	@test -s build/mag/ldo/ldo.gds || (grep -i -B2 -A3 error build/mag/ldo/ldo.log | tail -30; echo "magic wrote no GDS for ldo"; exit 1)
	$(PYTHON_EXE) ip/ldo/layout/add_layers.py build/mag/ldo/ldo.gds $@

# the netlist that the spec rows simulate: wire capacitance, fingers and MIM units merged
build/extracted/ldo.spice: build/gds/ldo.gds ip/ldo/layout/extract.tcl ip/ldo/layout/reduce_netlist.py
	@mkdir -p build/extracted/ldo
	cd build/extracted/ldo && $(MAGIC) ../../../ip/ldo/layout/extract.tcl </dev/null >extract.log 2>&1 || (tail -30 extract.log; exit 1)
	python3 ip/ldo/layout/reduce_netlist.py build/extracted/ldo/ldo_flat.spice $@

doc/ldo_layout.png: build/gds/ldo.gds ip/ldo/layout/render_layout.py
	$(PYTHON_EXE) ip/ldo/layout/render_layout.py $< $@

check-layout: build/gds/ldo.gds
	$(PYTHON_EXE) ip/ldo/layout/check_layout.py build/gds/ldo.gds

check: all size-check check-layout
	python3 -m pytest -q tests
	signoff run signoff/ldo.toml

# the committed sizing must be exactly what the design procedure writes from design.toml and the fit
size-check:
	thumbrule size ip/ldo/design.toml --sizing build/size/sizing.toml --report build/size/ldo_design.md --notes $(NOTES)
	@cmp -s build/size/sizing.toml ip/ldo/sizing.toml || (diff build/size/sizing.toml ip/ldo/sizing.toml; \
	    echo "ip/ldo/sizing.toml is not what thumbrule size writes from ip/ldo/design.toml: run make size"; exit 1)

# an empty list prints "none" and passes; a missing file fails
PENDING ?= signoff/pending
pending:
	@echo "open items ($(PENDING)):"
	@awk '!/^#/ && NF { print; rows++ } END { if (!rows) print "none" }' $(PENDING)

# committed generated files: the corner models, the fit report, the sizing with its report, and the thesis plots
size:
	thumbrule size ip/ldo/design.toml --sizing ip/ldo/sizing.toml --report doc/ldo_design.md --notes $(NOTES)

# the loop comparison of the design report, from the tian runs of the last signoff run
loop-table:
	python3 ip/ldo/loop_table.py build/signoff/ldo/spec/tian --out ip/ldo/loop_check.md

fit:
	thumbrule fit models/fit.toml --models models --report doc/device_fit.md

plots:
	thumbrule thesis --out doc/thesis

clean:
	rm -rf build

.PHONY: check-layout all check size-check pending size loop-table fit plots clean
