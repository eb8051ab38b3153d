# ----------------------------------------------------------------------------
# Makefile : netlists, tests and sign-off of the hogback amplifier
# ----------------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
PYTHON          ?= python3
CORNER          ?= tt_3v3_27c
CONFIG          := signoff/hogback.toml
MACRO_CONFIG    := signoff/hogback_macro.toml
CELL_CONFIGS    := $(filter-out $(CONFIG) $(MACRO_CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch))) hb_levelshift_on
DRAWN    := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl)))) hb_levelshift_on
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(CELLS:%=build/netlist/%.inc) \
            build/netlist/hb_testctrl.spice
# cells without a poly resistor, which layout/extblock.py refuses
NO_POLY_RES := hb_inswitch hb_tap hb_supplyok
FLOW_DIR := build/flow
ROUTED   := $(FLOW_DIR)/results/ihp-sg13g2/hb_testctrl/base

.PHONY: all netlist layout plot plots test logic flow check crossed clean
.DELETE_ON_ERROR:

# ----------------------------------------------------------------------------
# Main job: whole amplifier at one corner
# ----------------------------------------------------------------------------

all: netlist layout
	@for bench in function ac noise supply; do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 | grep -v '^row\|^Not a sign-off' || exit 1; \
	done

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem wants a writable ~/.xschem, so give it a home inside build/
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist build/home/.xschem
	cd build/netlist && HOME=$(CURDIR)/build/home xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  -o . --tcl 'set undo_type memory' ../../xschem/$*.sch
	! grep -q 'net[0-9]' $@

# xschem names the subcircuit after the schematic's file, so the forced-on
# shifter is netlisted through a link of its own name
build/netlist/hb_levelshift_on.spice: xschem/hb_levelshift.sch
	@mkdir -p build/netlist build/home/.xschem build/xschem
	ln -sf ../../xschem/hb_levelshift.sch build/xschem/hb_levelshift_on.sch
	cd build/netlist && HOME=$(CURDIR)/build/home xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  -o . --tcl 'set undo_type memory; set levelshift_on 1' ../xschem/hb_levelshift_on.sch
	! grep -q 'net[0-9]' $@

# plain subcircuits for hand-run block benches
build/netlist/%.inc: build/netlist/%.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

# The test logic as routed: the decks and the macro's LVS take the flow's
# own netlist, so what is simulated is what is drawn.
$(ROUTED)/6_final.v $(ROUTED)/6_final.gds $(ROUTED)/6_final.def &: rtl/hb_testctrl.sv \
		$(wildcard syn/*.mk syn/*.tcl syn/*.sdc syn/*.sh)
	sh syn/flow.sh $(FLOW_DIR)

build/netlist/hb_testctrl.spice: $(ROUTED)/6_final.v scripts/verilog_to_spice.py
	@mkdir -p build/netlist
	$(PYTHON) scripts/verilog_to_spice.py $< $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout: $(DRAWN:%=build/layout/%.gds)

# Magic drops to its prompt when a script fails and exits with 0 at the end
# of its input, so stdin is closed and the GDS must be a new one
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl \
	  > $*.log 2>&1 < /dev/null
	test -s $@
	$(if $(filter $*,$(NO_POLY_RES)),,$(PYTHON) layout/extblock.py $@)

# The macro reads every cell's GDS and the routed logic as they stand.
build/layout/hogback.gds: layout/hogback.tcl layout/draw.tcl $(ROUTED)/6_final.gds $(ROUTED)/6_final.def \
		$(filter-out build/layout/hogback.gds,$(DRAWN:%=build/layout/%.gds))
	@mkdir -p build/layout
	rm -f $@ build/layout/hogback.lef
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/hogback.tcl \
	  > hogback.log 2>&1 < /dev/null
	test -s $@ && test -s build/layout/hogback.lef

# Both shifters come from one script, the forced-on one with LEVELSHIFT_ON
# set. They hold no poly resistor, so extblock.py has nothing to add.
build/layout/hb_levelshift.gds build/layout/hb_levelshift_on.gds: build/layout/%.gds: \
		layout/hb_levelshift.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && LEVELSHIFT_ON=$(if $(filter %_on,$*),1,0) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/hb_levelshift.tcl > $*.log 2>&1 < /dev/null
	test -s $@

plot: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds scripts/plot_layout.py
	$(PYTHON) scripts/plot_layout.py $< $@

# datasheet plots, from the last whole signoff run of signoff/hogback.toml
plots:
	$(PYTHON) scripts/plot_results.py

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

logic:
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) benches/flow.py

# A run's DRC is on one thread, so the cell configurations run beside the
# amplifier's on a core each and the macro's on two. Their logs go to
# build/check.
check: netlist layout test logic
	status=0; scripts/signoff_all.sh $(if $(CONFIG),-m $(CONFIG)) -d $(MACRO_CONFIG) $(CELL_CONFIGS) || status=1; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# ----------------------------------------------------------------------------
# Crossed corners, outside CI
# ----------------------------------------------------------------------------
# Every transistor bench once at each corner of sweeps/crossed.toml, eight at
# a time, each in its own folder, and the gain over its 8 mismatch samples.
# The rows go to build/crossed/rows.txt.

CROSSED         := $(shell sed -n 's/^name *= *"\([^"]*\)"$$/\1/p' sweeps/crossed.toml)
CROSSED_BENCHES := testmode im3 powerup function headroom supply noise model ac cmloop level bgloop

crossed: netlist layout
	test -n "$(CROSSED)"
	rm -rf build/crossed && mkdir -p build/crossed
	for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED); do echo $$corner $$bench; done; done | \
	  xargs -P 8 -n 2 sh -c 'case $$1 in ac) samples="";; *) samples="--samples 0";; esac; \
	    signoff sim -j 1 sweeps/crossed.toml $$1 --corner $$0 $$samples \
	      --out build/crossed/$$0.$$1 > build/crossed/$$0.$$1.txt 2>&1; \
	    grep -q "^row" build/crossed/$$0.$$1.txt || echo "$$0 $$1" >> build/crossed/no_rows.txt'
	cat build/crossed/*.txt | grep '^row' | sort > build/crossed/rows.txt
	! cat build/crossed/no_rows.txt 2>/dev/null | sed 's/^/no rows: /' | grep .
	! grep -Ev ', met( on the schematic)?: ' build/crossed/rows.txt

clean:
	rm -rf build
