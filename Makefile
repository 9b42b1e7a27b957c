# ==============================================================================
# Makefile  -  front end benches, tests and sign-off
# ==============================================================================
CONFIG  := signoff/frontend.toml
BENCHES := ac band noise thd cmrr supply lna_loops pga_loops startup function
CORNER  ?= tt
RESULTS := build/results/$(CORNER)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS     := build/gds/lna_ota.gds

.PHONY: all results gds png test unit signoff pending clean

# ------------------------------------------------------------------------------
# Main job: every bench once at one corner, then the results table
# ------------------------------------------------------------------------------
all: gds results

results: $(BENCHES:%=$(RESULTS)/%.txt)
	@cat $^
	@echo
	@head -n 2 build/signoff/frontend.sim.ac/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/frontend.sim.$$bench/spec/table.md; done

$(RESULTS)/%.txt: benches/%.sp cells/*.spice benches/fixture.spice benches/*.inc $(CONFIG) $(GDS)
	@mkdir -p $(RESULTS)
	signoff sim $(CONFIG) $* --corner $(CORNER) > $@.part 2>&1 || { cat $@.part; exit 1; }
	@mv $@.part $@

# ------------------------------------------------------------------------------
# Layout of the LNA core
# ------------------------------------------------------------------------------
# The old GDS is removed first, so that a script error leaves no stale layout.

gds: $(GDS)

$(GDS): layout/lna_ota.tcl layout/rhigh_implants.py
	@mkdir -p $(dir $@)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_ota.tcl < /dev/null > build/gds/magic.log 2>&1
	@test -s $@ || { tail -n 20 build/gds/magic.log; exit 1; }
	klayout -b -r layout/rhigh_implants.py -rd gds=$@

png: $(GDS)
	klayout -b -r layout/render_png.py -rd gds=$(GDS) -rd png=doc/lna_ota_layout.png

# ------------------------------------------------------------------------------
# Tests: measurement scripts, then the whole sign-off
# ------------------------------------------------------------------------------
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff: $(GDS)
	@mkdir -p build; status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  signoff run $$config > $$log 2>&1 || status=1; \
	  cat $$log; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
