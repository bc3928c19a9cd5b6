# ==========================================================================
# Makefile -- netlists, layout, benches and sign-off
# ==========================================================================
SHELL      := /bin/bash
PDK_ROOT   ?= $(error PDK_ROOT is not set: it names the folder that holds ihp-sg13g2)
PYTHON     ?= python3
PYTHON_EXE ?= python3
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES     := dvcc ta bias buffer tgate core
NETLISTS   := $(LEAVES:%=build/netlist/%.spice)
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS_J ?= $(shell nproc)
PEX_J      ?= $(shell nproc)

.PHONY: netlist spiceinit typ corners crossings layout pex test pytest signoff clean

# -- Netlists ------------------------------------------------------------
netlist: $(NETLISTS) build/netlist/leaves.spice spiceinit

# HOME may be empty in CI, so ~/.xschem is made first.
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :[pwd]/cells' \
	  -o build/netlist $< > build/netlist/$*.log 2>&1 || { cat build/netlist/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/netlist/$*.log)"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "xschem found no symbol for a child of $* (see $@)"; exit 1; }
	@# core keeps its own .subckt only, its children have netlists of their own
	@awk -v top=$* '/^\.subckt /{keep = ($$2 == top)} keep || !/^\.|^[xX*+]/ {if (keep) print} /^\.ends/{keep = 0}' $@ > $@.tmp && mv $@.tmp $@
	@# xschem leaves the top cell's parameters (tgate units) off its .subckt line
	@params=$$(sed -n 's/^template="name=[^ "]*\(.*\)"$$/\1/p' cells/$*.sym); \
	  [ -z "$$params" ] || sed -i "s/^\.subckt $* .*/&$$params/" $@

# all leaves, for benches run by hand
build/netlist/leaves.spice: $(NETLISTS)
	cat $^ > $@

# ngspice start-up file for runs by hand
spiceinit: build/spice/.spiceinit
build/spice/.spiceinit:
	@mkdir -p build/spice
	@{ echo "set num_threads=1"; echo "set ng_nomodcheck"; \
	   for f in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$f"; done; \
	   echo "setcs sourcepath = ( \$$sourcepath $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models )"; } > $@

# -- Benches beyond CI ---------------------------------------------------
# trim and wake-up at typical
typ: netlist layout
	signoff sim signoff/biquad.toml trim --corner tt --samples 0 --at temp=27 --at vdd=3.3
	signoff sim signoff/biquad.toml wake --corner tt

# trim over 45 process and passive corners, into doc/corners.md
corners: netlist
	$(PYTHON) doc/corners.py -j $(shell nproc)

# block benches at the eight crossings, into doc/crossings.md
crossings: netlist layout
	$(PYTHON) doc/crossings.py -j $(CROSSINGS_J)

# -- Layout --------------------------------------------------------------
# Magic exits 0 after a Tcl error in the script, so the log is searched for one and the GDS must
# be new.  Magic leaves out rppd's EXTBlock (111/0), which is added over each resistor's pSD.
layout: netlist
	@mkdir -p build/layout
	@rm -f build/layout/core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@! grep -n -B2 -A4 -E '^(Error|couldn.t|invalid command|can.t read)' build/layout/magic.log || { echo "layout/core.tcl stopped on an error (build/layout/magic.log)"; exit 1; }
	@test -s build/layout/core.gds || { cat build/layout/magic.log; echo "layout/core.tcl wrote no core.gds"; exit 1; }
	@grep 'core.tcl:' build/layout/magic.log
	$(PYTHON_EXE) -c 'import sys, pya; ly = pya.Layout(); ly.read(sys.argv[1]); p, s, e = ly.layer(14, 0), ly.layer(28, 0), ly.layer(111, 0); [c.shapes(e).insert(pya.Region(c.shapes(p)).interacting(pya.Region(c.shapes(s)))) for c in ly.each_cell()]; ly.write(sys.argv[1])' build/layout/core.gds
	$(PYTHON_EXE) layout/rules.py build/layout/core.gds

# core sign-off, then trim and x_loop on the extracted and the schematic core
pex: layout
	@signoff run signoff/core.toml > build/signoff-core.log 2>&1; rc=$$?; cat build/signoff-core.log; exit $$rc
	@mkdir -p build/pex
	@for view in extracted schematic; do \
	  flag=$$([ $$view = schematic ] && echo --schematic); \
	  signoff sim signoff/biquad.toml trim --corner tt,ss_cold,ff_hot --samples 0 -j $(PEX_J) $$flag \
	    --out build/pex/$$view-trim > build/pex-$$view.log 2>&1 || { cat build/pex-$$view.log; exit 1; }; \
	  signoff sim signoff/biquad.toml x_loop --corner tt -j 1 $$flag \
	    --out build/pex/$$view-x_loop >> build/pex-$$view.log 2>&1 || { cat build/pex-$$view.log; exit 1; }; \
	  echo "== $$view core:"; grep -E '^(trim|x_loop) |^row (f0_trimmed|q|supply_term|x_loop_pm)' build/pex-$$view.log; \
	done

# -- CI ------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

# Only SIGNOFF PASS is signed off.  SIGNOFF OPEN passes CI while every failing item is on
# signoff/pending, which is printed.
signoff: netlist layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c > build/signoff-$$(basename $$c .toml).log 2>&1; rc=$$?; \
	  cat build/signoff-$$(basename $$c .toml).log; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$c .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "sign-off of $$c ended: $$last (exit $$rc)"; exit 1;; esac; \
	  test $$rc -eq 0 || exit 1; \
	done
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

test: netlist pytest signoff

clean:
	rm -rf build spec
