# ----------------------------------------------------------------------------
# Makefile : fanif build, benches and sign-off
# ----------------------------------------------------------------------------
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON   ?= python3
PNG      := doc/fanif_selector_layout.png

.PHONY: all netlists layout layout-png plots datasheet check test signoff pending crossed hd3_20 tester clean clean-netlists

all: netlists
	signoff sim signoff/fanif.toml switch --corner tt

netlists: $(NETLISTS)

# xschem needs a writable HOME with a .xschem folder, and undo in memory when
# several runs start at once. The top cell's subckt cards are uncommented so
# that netlist/fanif.spice can include the leaves when run by hand.
build/netlist/%.spice: cells/%.sch | build/home/.xschem
	@mkdir -p $(@D)
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) -N $*.raw.spice $<
	sed -e '/^\*\* sch_path/d' -e 's/^\*\*\.subckt /.subckt /' \
	  -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.raw.spice > $@
	rm -f $(@D)/$*.raw.spice
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no subckt $*"; exit 1; }

build/home/.xschem:
	mkdir -p $@

layout: build/layout/fanif_selector.gds

# Magic runs in the output folder, where it writes the GDS and the .mag
# files. A Tcl error leaves Magic at its prompt, so stdin is closed and the
# GDS is checked afterwards.
build/layout/fanif_selector.gds: layout/fanif_selector.tcl | build/home/.xschem
	@rm -rf $(@D); mkdir -p $(@D)
	cd $(@D) && HOME=$(CURDIR)/build/home magic -dnull -noconsole \
	  -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > magic.log 2>&1
	@grep -q '^Error\|invalid command\|^can.t ' $(@D)/magic.log && \
	  { grep '^Error\|invalid command\|^can.t ' $(@D)/magic.log; exit 1; } || true
	@test -s $@ || { tail -20 $(@D)/magic.log; echo "$@ was not written"; exit 1; }

# The picture needs a Python with the klayout module, named by PYTHON_EXE.
layout-png: $(PNG)

$(PNG): build/layout/fanif_selector.gds scripts/layout_png.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with klayout"; exit 1; }
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# The datasheet's curves: the ac and noise benches at the five corners, the
# switch bench and the model bench at tt, without mismatch. matplotlib must be
# importable by PYTHON.
PLOTS := build/plots

plots: netlists layout layout-png
	@rm -rf $(PLOTS); mkdir -p $(PLOTS)
	signoff sim signoff/fanif.toml ac --samples 0 --out $(PLOTS)/ac
	signoff sim signoff/fanif.toml noise --samples 0 --out $(PLOTS)/noise
	signoff sim signoff/fanif.toml switch --corner tt --samples 0 --out $(PLOTS)/switch
	signoff sim signoff/fanif.toml model --corner tt --out $(PLOTS)/model
	$(PYTHON) scripts/plots.py $(PLOTS) doc

# The datasheet's characteristics tables, from the values of a finished
# sign-off run. RUN names that run in the datasheet's words.
RUN_DIR ?= build/signoff/fanif
RUN     ?= the sign-off run in $(RUN_DIR)

datasheet:
	$(PYTHON) scripts/datasheet_tables.py $(RUN_DIR)/spec/values.csv doc/tables --run "$(RUN)"

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  start=$$(date +%s); \
	  signoff run $$config; status=$$?; \
	  echo "== signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

pending:
	@echo "== signoff/pending"; cat signoff/pending

# The open items are printed whatever the verdict.
check: netlists test
	@$(MAKE) --no-print-directory signoff; status=$$?; \
	  $(MAKE) --no-print-directory pending; exit $$status

# ----------------------------------------------------------------------------
# Crossed corners
# ----------------------------------------------------------------------------
# The short benches run at the eighteen crossed corners, outside CI, from a
# configuration generated out of signoff/fanif.toml, one signoff sim run a
# bench and corner so that signoff's own verdict is kept for each corner.
# BENCHES and CORNERS narrow the sweep, and JOBS sets the runs at a time.
# signoff sim exits 1 both for a missed row and for a failed run, so its
# status is only logged. The table then reads each run's values and verdicts,
# and the target fails after writing it if any value is missing. The revision
# is taken before the runs, and the notes themselves do not count as a change.
CROSSED         := build/crossed
CROSSED_BENCHES := ac testmode switch powerup mirror outdc noise hd3 headroom
CROSSED_CORNERS  = $(shell $(PYTHON) -m fanif_meas.crossed_config --names)
BENCHES         ?= $(CROSSED_BENCHES)
CORNERS         ?= $(CROSSED_CORNERS)
JOBS            ?= $(shell nproc)
NOTES           := doc/design_notes.rst
CROSSED_RUNS     = $(foreach bench,$(BENCHES),$(foreach corner,$(CORNERS),$(CROSSED)/$(bench)/$(corner).done))
CROSSED_COMMAND  = make crossed$(if $(filter-out $(BENCHES),$(CROSSED_BENCHES)), BENCHES='$(strip $(BENCHES))')$(if $(filter-out $(CORNERS),$(CROSSED_CORNERS)), CORNERS='$(strip $(CORNERS))')

crossed: netlists layout
	@rm -rf $(CROSSED); mkdir -p $(CROSSED)
	@{ git rev-parse --short HEAD; \
	   if [ -n "$$(git status --porcelain -- . ':(exclude)$(NOTES)')" ]; then echo changed; else echo clean; fi; \
	 } > $(CROSSED)/revision
	$(PYTHON) -m fanif_meas.crossed_config signoff/fanif.toml $(CROSSED)/crossed.toml
	@$(MAKE) --no-print-directory -k -j $(JOBS) $(CROSSED_RUNS) || true
	$(PYTHON) -m fanif_meas.crossed_table $(CROSSED)/crossed.toml $(CROSSED) $(NOTES) \
	  --benches "$(BENCHES)" --corners "$(CORNERS)" --revision $(CROSSED)/revision \
	  --command "$(CROSSED_COMMAND)"

$(CROSSED)/%.done:
	@mkdir -p $(@D); start=$$(date +%s); \
	  signoff sim $(CROSSED)/crossed.toml $(*D) --samples 0 --corner $(*F) -j 1 \
	    --out $(CROSSED)/$* > $(CROSSED)/$*.log 2>&1; status=$$?; \
	  echo "== $*: signoff sim exit $$status, $$(( $$(date +%s) - start )) s"; touch $@

# ----------------------------------------------------------------------------
# HD3 in the 20 dB setting
# ----------------------------------------------------------------------------
# The hd3 bench at the five locked corners with gain_hi high, outside CI. The
# hd3 stretch row's table then holds the 20 dB setting, and the run folders
# hold the stage figures. JOBS sets the runs at a time.
HD3_20 := build/hd3_20

hd3_20: netlists layout
	@rm -rf $(HD3_20); mkdir -p $(HD3_20)
	signoff sim signoff/fanif.toml hd3 --samples 0 --at gain=1 -j $(JOBS) --out $(HD3_20)

# ----------------------------------------------------------------------------
# Tester windows
# ----------------------------------------------------------------------------
# The testmode bench in both settings and the outdc bench with 20 mismatch
# samples at every crossing of 3.0 and 5.0 V with -40 and 85 C for tt, ss and
# ff, and testmode with 10 mismatch samples at tt, outside CI. The report
# gives the sequencer's windows that take in every run and fails if the
# sequencer's own constants do not. JOBS sets the runs at a time.
TESTER            := build/tester
TESTER_CONDITIONS  = $(shell $(PYTHON) -m fanif_meas.tester_windows --names)
TESTER_RUNS        = $(TESTER_CONDITIONS:%=$(TESTER)/%.done)

tester: netlists layout
	@rm -rf $(TESTER); mkdir -p $(TESTER)
	@$(MAKE) --no-print-directory -k -j $(JOBS) $(TESTER_RUNS) || true
	@$(PYTHON) -m fanif_meas.tester_windows $(TESTER) rtl/fanif_seq.sv > $(TESTER)/report.txt; status=$$?; \
	  cat $(TESTER)/report.txt; exit $$status

$(TESTER)/tt_mismatch.done:
	@start=$$(date +%s); \
	  signoff sim signoff/fanif.toml testmode --corner tt --samples 10 --at gain=0,1 -j 4 \
	    --out $(TESTER)/tt_mismatch/testmode > $(TESTER)/tt_mismatch.log 2>&1; status=$$?; \
	  echo "== tt_mismatch: signoff sim exit $$status, $$(( $$(date +%s) - start )) s"; touch $@

$(TESTER)/%.done:
	@start=$$(date +%s); options="$$($(PYTHON) -m fanif_meas.tester_windows --args $*)"; \
	  signoff sim signoff/fanif.toml testmode $$options --samples 0 --at gain=0,1 -j 1 \
	    --out $(TESTER)/$*/testmode > $(TESTER)/$*.log 2>&1; status=$$?; \
	  signoff sim signoff/fanif.toml outdc $$options --samples 20 --at lb=1 -j 1 \
	    --out $(TESTER)/$*/outdc >> $(TESTER)/$*.log 2>&1; status=$$status/$$?; \
	  echo "== $*: signoff sim exit $$status, $$(( $$(date +%s) - start )) s"; touch $@

clean-netlists:
	rm -rf build/netlist

clean:
	rm -rf build
