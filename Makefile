# ==============================================================================
# Makefile  -  front end benches, tests and sign-off
# ==============================================================================
CONFIG  := signoff/frontend.toml
BENCHES := ac band noise thd cmrr supply lna_loops pga_loops startup function
CORNER  ?= tt
RESULTS := build/results/$(CORNER)

.PHONY: all results test unit signoff pending clean

# ------------------------------------------------------------------------------
# Main job: every bench once at one corner, then the results table
# ------------------------------------------------------------------------------
all: results

results: $(BENCHES:%=$(RESULTS)/%.txt)
	@cat $^
	@echo
	@head -n 2 build/signoff/frontend.sim.ac/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/frontend.sim.$$bench/spec/table.md; done

$(RESULTS)/%.txt: benches/%.sp cells/*.spice benches/fixture.spice benches/*.inc $(CONFIG)
	@mkdir -p $(RESULTS)
	signoff sim $(CONFIG) $* --corner $(CORNER) > $@.part 2>&1 || { cat $@.part; exit 1; }
	@mv $@.part $@

# ------------------------------------------------------------------------------
# Tests: measurement scripts, then the whole sign-off
# ------------------------------------------------------------------------------
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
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
