# ==============================================================================
# Makefile  -  front end benches, tests and sign-off
# ==============================================================================
CONFIG  := signoff/frontend.toml
BENCHES := ac band noise thd cmrr supply lna_loops pga_loops startup function tail_balance
CORNER  ?= tt
RESULTS := build/results/$(CORNER)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := lna_ota lna_network lna_gate_servo lna_cmfb_out lna_cmfb_stage1
RHIGH   := lna_ota lna_cmfb_stage1 lna_gate_servo
GDS     := $(LAYOUTS:%=build/gds/%.gds)
PROBES  := build/probes/startup_save.inc build/probes/balance_save.inc

# Python packages live in a virtual environment of the project's own, first on
# PATH for the benches' scripts, because a system python3 may refuse pip (PEP 668).
VENV    := build/venv
PYTHON_PACKAGES := numpy scipy pytest matplotlib
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv guesses results gds png test unit signoff pending clean crossings mismatch recovery runs logic flow model-records plots harmonics startup-settled

# ------------------------------------------------------------------------------
# Main job: every bench once at one corner, then the results table
# ------------------------------------------------------------------------------
all: venv gds results

results: $(BENCHES:%=$(RESULTS)/%.txt)
	@cat $^
	@echo
	@head -n 2 build/signoff/frontend.sim.ac/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/frontend.sim.$$bench/spec/table.md; done

$(RESULTS)/%.txt: benches/%.sp cells/*.spice benches/fixture.spice benches/*.inc $(CONFIG) $(GDS) $(PROBES) | $(VENV)/ready
	@mkdir -p $(RESULTS)
	signoff sim $(CONFIG) $* --corner $(CORNER) > $@.part 2>&1 || { cat $@.part; exit 1; }
	@mv $@.part $@

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
venv: $(VENV)/ready

$(VENV)/ready:
	@rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check $(PYTHON_PACKAGES)
	@touch $@

# ------------------------------------------------------------------------------
# Layouts of the drawn leaves
# ------------------------------------------------------------------------------
gds: $(GDS)

# The extracted core numbers its devices afresh; the startup bench finds the tail's fingers here,
# the tail_balance bench its input fingers.
build/extracted/lna_ota.spice: $(GDS) signoff/lna_ota.toml cells/lna_ota.spice
	signoff extract signoff/lna_ota.toml lna_ota

build/probes/startup_save.inc: build/extracted/lna_ota.spice scripts/core_probes.py
	@mkdir -p build/probes
	python3 scripts/core_probes.py build/extracted/lna_ota.spice $@ build/probes/startup_tail.inc \
	  xfe_f.xlna.xota xfe_s.xlna.xota xfe_n.xlna.xota

build/probes/balance_save.inc: build/extracted/lna_ota.spice scripts/core_probes.py
	@mkdir -p build/probes
	python3 scripts/core_probes.py --vdss build/extracted/lna_ota.spice $@ build/probes/balance_vdss.inc xlna.xota

# The old GDS is removed first, so that a script error leaves no stale layout.
# Magic writes rhigh without two of its layers, which the cells in RHIGH get back.
build/gds/%.gds: layout/%.tcl layout/draw.tcl layout/rhigh_implants.py
	@mkdir -p $(dir $@)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/gds/$*.log 2>&1
	@test -s $@ || { tail -n 20 build/gds/$*.log; exit 1; }
	$(if $(filter $*,$(RHIGH)),klayout -b -r layout/rhigh_implants.py -rd gds=$@)

png: $(LAYOUTS:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds layout/render_png.py
	klayout -b -r layout/render_png.py -rd gds=$< -rd png=$@

# ------------------------------------------------------------------------------
# Gain register logic
# ------------------------------------------------------------------------------
logic:
	signoff sim $(CONFIG) logic --corner tt

flow:
	signoff sim $(CONFIG) flow --corner tt

# ------------------------------------------------------------------------------
# Tests: measurement scripts, then the whole sign-off
# ------------------------------------------------------------------------------
test: unit signoff

unit: venv
	python3 -m pytest -q tests

signoff: venv $(GDS) $(PROBES)
	@mkdir -p build; status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  signoff run $$config > $$log 2>&1 || status=1; \
	  cat $$log; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

# ------------------------------------------------------------------------------
# Runs kept outside CI, recorded in doc/
# ------------------------------------------------------------------------------
CROSSINGS := ac band noise thd lna_loops pga_loops function startup
SAMPLES   ?= 30
RECOVERY_SAMPLES ?= 3
RECOVERY_FIGURES := recovery_pr_ms recovery_settle_ms recovery_lna_first_ms \
                    lna_recovery_pr_ms lna_recovery_settle_ms lna_recovery_lna_first_ms \
                    offset_shift_pr_mv offset_shift_settle_mv offset_shift_lna_first_mv \
                    end_drift_pr_mv end_drift_settle_mv end_drift_lna_first_mv
HARMONICS_FIGURES := vg_ref_v,vcm_v,lna_cap_pa,lna_h1_deg,lna_h1_pct,lna_h2_pct,lna_h3_pct,lna_h5_pct,lna_hd_pct,$\
                     pga_cap_pa,pga_h1_deg,pga_h1_pct,pga_h2_pct,pga_h3_pct,pga_h5_pct,pga_hd_pct
SPACE := $(subst ,, )
COMMA := ,
SETTLED_FIGURES := $(subst $(SPACE),,$(foreach copy,fast slow noreset,hunt_count_$(copy),hunt_on_$(copy)_us,hunt_end_$(copy)_us,$\
                     offset_$(copy)_mv,drift_$(copy)_mv,tail_$(copy)_ua,settled_$(copy)_mv,settled_drift_$(copy)_mv_s,$\
                     settled_tail_$(copy)_ua,settled_margin_$(copy)_mv,excursion_$(copy)_mv,least_margin_$(copy)_mv,))settle_s
FIGURES_ac        := gain_db
FIGURES_band      := f_low_hz,f_high_hz
FIGURES_noise     := vn_in_uvrms,vn_pins_uvrms
FIGURES_thd       := thd_pct
FIGURES_lna_loops := dm_pm_deg,cm_out_pm_deg,cm_in_pm_deg
FIGURES_pga_loops := dm_pm_deg,cm_pm_deg
FIGURES_function  := gain_error_db
FIGURES_startup   := por_fast_us,offset_fast_mv

runs: crossings mismatch recovery model-records harmonics startup-settled

crossings: $(GDS) $(PROBES)
	@mkdir -p build/runs
	for bench in $(CROSSINGS); do \
	  signoff sim runs/crossings.toml $$bench > build/runs/crossings_$$bench.log 2>&1; \
	done; true
	python3 scripts/runs_report.py values --title "Crossings" --command "make crossings" \
	  $(foreach bench,$(CROSSINGS),$(bench)=build/runs/crossings_$(bench).log:op_gate_offset_mv,$(FIGURES_$(bench))) \
	  > doc/crossings.md

# The cmrr row's mismatch samples at every corner, read from the folders of the last `make signoff`
mismatch:
	python3 scripts/runs_report.py samples --title "Mismatch samples of the cmrr row" \
	  --command "make mismatch" --views "Read from the cmrr bench's sample folders of the last whole run (make signoff). $(PLAIN_VIEWS)" \
	  --figure op_gate_offset_mv --figure op_margin_mv --figure lna_offset_mv --figure cmrr_db \
	  $(foreach corner,tt slow_cold fast_hot,$(corner)=build/signoff/frontend/spec/cmrr) \
	  > doc/mismatch.md.part && mv doc/mismatch.md.part doc/mismatch.md

recovery: $(GDS) $(PROBES)
	@mkdir -p build/runs
	for bench in recovery_0db recovery_18db; do \
	  signoff sim runs/recovery.toml $$bench -j 2 --corner tt --samples $(RECOVERY_SAMPLES) --out build/runs/$$bench \
	    > build/runs/$$bench.log 2>&1; \
	done; true
	python3 scripts/runs_report.py samples --title "Overload recovery" --command "make recovery" --intro runs/recovery.md \
	  $(foreach figure,$(RECOVERY_FIGURES),--figure $(figure)) \
	  "tt=build/runs/recovery_0db/spec/recovery_0db:tt, 0 dB" "tt=build/runs/recovery_18db/spec/recovery_18db:tt, 18 dB" \
	  > doc/recovery.md
	signoff sim runs/recovery.toml recovery_18db -j 1 --corner tt --out build/runs/recovery_18db_matched \
	  > build/runs/recovery_18db_matched.log 2>&1; true
	python3 scripts/runs_report.py values --title "Overload recovery without mismatch" --command "make recovery" \
	  --intro runs/recovery_matched.md recovery_18db=build/runs/recovery_18db_matched.log:$(subst $(SPACE),$(COMMA),$(strip $(RECOVERY_FIGURES))) \
	  > doc/recovery_matched.md

MODEL_CORNERS := tt slow_cold fast_hot

model-records: $(GDS) $(PROBES)
	@mkdir -p build/runs
	for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/runs/model_$$corner \
	    > build/runs/model_$$corner.log 2>&1 || { cat build/runs/model_$$corner.log; exit 1; }; \
	done
	python3 -m model.records --command "make model-records" \
	  $(foreach corner,$(MODEL_CORNERS),$(corner)=build/runs/model_$(corner)/spec/model/$(corner)/model_parameters.json) \
	  > doc/model.md.part
	@mv doc/model.md.part doc/model.md

# Datasheet curves from the last whole run (make test) and its model bench at tt.
plots:
	python3 scripts/plots.py noise build/signoff/frontend/spec/noise doc/plot_noise.png
	python3 scripts/plots.py gain build/signoff/frontend/spec/model/tt/model_parameters.json doc/plot_gain.png
	python3 scripts/plots.py cmrr build/signoff/frontend/spec/model/tt/model_parameters.json doc/plot_cmrr.png

harmonics:
	@mkdir -p build/runs
	signoff sim runs/pr_harmonics.toml pr_harmonics -j 1 > build/runs/pr_harmonics.log 2>&1; true
	python3 scripts/runs_report.py values --title "Pseudoresistor harmonic currents" --command "make harmonics" \
	  --intro runs/pr_harmonics.md --views "The bias cell and the pseudoresistors are schematic." \
	  pr_harmonics=build/runs/pr_harmonics.log:$(HARMONICS_FIGURES) > doc/pr_harmonics.md

# Two corners at a time; slow_cold settles for 6 s and takes the longest, about 20 minutes.
startup-settled: $(GDS) $(PROBES)
	@mkdir -p build/runs
	signoff sim runs/startup.toml startup_settled -j 2 > build/runs/startup_settled.log 2>&1; true
	python3 scripts/runs_report.py values --title "Start-up until the gate loop settles" --command "make startup-settled" \
	  --intro runs/startup.md startup_settled=build/runs/startup_settled.log:$(SETTLED_FIGURES) > doc/startup.md

# Plain decks: power-up at every corner, the reset deck in 30 mismatch samples at every corner
PLAIN_POWERUP_FIGURES := hold_end_us,release_delay_us,release_ramp_us,lna_cm_mv,gate_cm_mv,out_cm_mv,$\
                         stack_margin_mv,chain_gain_db,chain_runs
PLAIN_RESET_FIGURES   := reset_vg_ref_v,reset_gate_mv,vg_ref_v,gate_cm_mv,lna_cm_mv,lna_offset_mv,out_cm_mv,code,settle_released

.PHONY: plain
PLAIN_VIEWS := The LNA's five leaves are extracted and the other blocks are schematic.
plain: $(GDS) $(PROBES)
	@mkdir -p build/runs
	signoff sim runs/plain.toml plain_powerup -j 3 --corner tt,slow_cold,fast_hot > build/runs/plain_powerup.log 2>&1; true
	signoff sim runs/plain.toml plain_reset -j 6 --corner tt,slow_cold,fast_hot --samples $(SAMPLES) --out build/runs/plain_reset \
	  > build/runs/plain_reset.log 2>&1; true
	{ python3 scripts/runs_report.py values --title "Plain decks" --command "make plain" --intro runs/plain.md \
	    --views "$(PLAIN_VIEWS)" \
	    plain_powerup=build/runs/plain_powerup.log:$(PLAIN_POWERUP_FIGURES); \
	  python3 scripts/runs_report.py samples --title "Plain reset deck with mismatch" --command "make plain" \
	    --views "$(PLAIN_VIEWS)" \
	    $(foreach figure,$(subst $(COMMA),$(SPACE),$(PLAIN_RESET_FIGURES)),--figure $(figure)) \
	    "tt=build/runs/plain_reset/spec/plain_reset:tt, $(SAMPLES) samples" \
	    "slow_cold=build/runs/plain_reset/spec/plain_reset:slow_cold, $(SAMPLES) samples" \
	    "fast_hot=build/runs/plain_reset/spec/plain_reset:fast_hot, $(SAMPLES) samples" | tail -n +3; } > doc/plain.md

# Nodesets of the benches (benches/guess_*.inc, reach_*.inc), generated and committed
guesses:
	python3 scripts/op_guess.py

clean:
	rm -rf build
