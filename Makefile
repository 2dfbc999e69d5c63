# ----------------------------------------------------------------------------
# Makefile : fanif build, benches and sign-off
# ----------------------------------------------------------------------------
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON   ?= python3

.PHONY: all netlists check test signoff pending clean clean-netlists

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

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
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

clean-netlists:
	rm -rf build/netlist

clean:
	rm -rf build
