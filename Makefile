# tupelo-biquad: make netlist | typ | corners | layout | pex | model | datasheet | test
SHELL      := /bin/bash
PDK_ROOT   ?= $(error PDK_ROOT is not set: it names the folder that holds ihp-sg13g2)
PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES     := dvcc ta bias buffer tgate core
NETLISTS   := $(LEAVES:%=build/netlist/%.spice)

CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: netlist spiceinit typ corners crossings layout pex test pytest signoff clean

netlist: $(NETLISTS) build/netlist/leaves.spice spiceinit

# xschem writes each leaf as a .subckt; HOME may be empty in CI, so make ~/.xschem first.
# (every symbol: core's children are leaves of their own)
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :[pwd]/cells' \
	  -o build/netlist $< > build/netlist/$*.log 2>&1 || { cat build/netlist/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/netlist/$*.log)"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "xschem found no symbol for a child of $* (see $@)"; exit 1; }
	@# a parent (core) keeps its own .subckt only: its children are cells with netlists of their own
	@awk -v top=$* '/^\.subckt /{keep = ($$2 == top)} keep || !/^\.|^[xX*+]/ {if (keep) print} /^\.ends/{keep = 0}' $@ > $@.tmp && mv $@.tmp $@
	@# the symbol's parameters (tgate: units) on the .subckt line, as xschem writes them for a
	@# cell netlisted as a child but not for the cell at the top
	@params=$$(sed -n 's/^template="name=[^ "]*\(.*\)"$$/\1/p' cells/$*.sym); \
	  [ -z "$$params" ] || sed -i "s/^\.subckt $* .*/&$$params/" $@

# All leaves in one file, for benches run by hand (signoff supplies its own copy).
build/netlist/leaves.spice: $(NETLISTS)
	cat $^ > $@

# ngspice start-up file for runs by hand: the kit's OSDI models and model search path.
spiceinit: build/spice/.spiceinit
build/spice/.spiceinit:
	@mkdir -p build/spice
	@{ echo "set num_threads=1"; echo "set ng_nomodcheck"; \
	   for f in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$f"; done; \
	   echo "setcs sourcepath = ( \$$sourcepath $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models )"; } > $@

# The band-pass .ac (trim search, then f0 and Q at the chosen code) and the wake-up transient at
# typical (tt, 27 C, 3.3 V), through the sign-off command's one-bench runner, which supplies the
# kit's tt models and the drawn core's extraction.
typ: netlist layout
	signoff sim signoff/biquad.toml trim --corner tt --samples 0 --at temp=27 --at vdd=3.3
	signoff sim signoff/biquad.toml wake --corner tt

# Every process with every resistor and capacitor corner, at -40/27/125 C and 2.7/3.3/3.6 V: the
# trim bench, recorded in doc/corners.md by its generator (about 405 runs; not part of CI).
corners: netlist
	$(PYTHON) doc/corners.py -j $(shell nproc)

# Each block's shortest bench once at the crossings of process, passives, supply and temperature
# beside the sign-off corners (eight of them), on the drawn core's extraction: recorded in
# doc/crossings.md by its generator, misses too (not part of CI).
CROSSINGS_J ?= $(shell nproc)
crossings: netlist layout
	$(PYTHON) doc/crossings.py -j $(CROSSINGS_J)

# The drawn core: layout/core.tcl (Magic, the kit's device generators) writes build/layout/core.gds;
# rppd's EXTBlock (111/0), which Magic leaves out, is added over each resistor's pSD.  LVS reads
# the drawn cells' netlists (build/netlist), which carry no estimated wire loads: extraction gives them.
# layout/rules.py then prints the core's latch-up tie distance (LU.b) and wide-line spaces.
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
layout: netlist
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@grep 'core.tcl:' build/layout/magic.log
	$(PYTHON_EXE) -c 'import sys, pya; ly = pya.Layout(); ly.read(sys.argv[1]); p, s, e = ly.layer(14, 0), ly.layer(28, 0), ly.layer(111, 0); [c.shapes(e).insert(pya.Region(c.shapes(p)).interacting(pya.Region(c.shapes(s)))) for c in ly.each_cell()]; ly.write(sys.argv[1])' build/layout/core.gds
	$(PYTHON_EXE) layout/rules.py build/layout/core.gds

# DRC, LVS, extraction (capacitance only) and the core's own row, on the drawn core; then the
# macro's trim bench at every point of the rows f0_trimmed and q (tt, ss_cold, ff_hot; -40 and
# 125 C at 2.7 and 3.6 V, and each corner's own point) and the X loop at tt, once on the core's
# extraction (as in CI) and once on its schematic (--schematic), side by side.
PEX_J ?= $(shell nproc)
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

pytest:
	$(PYTHON) -m pytest -q tests

# The sign-off check, whole, on every configuration in signoff/.  Only SIGNOFF PASS is signed
# off; SIGNOFF OPEN passes CI while every failing item is on signoff/pending, printed here.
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
