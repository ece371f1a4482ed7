CELLS := lna_match lna_core lna_decap lna_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sp noise power function pin m1 model model_fit vdd_core feed
CORNERS := tt,ss_cold,ss_hot,ff_cold,ss_hot_rc_low

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

comma := ,

VENV := build/venv
SYSTEM_PYTHON ?= /usr/bin/python3

# signoff runs the bench scripts with the python3 it finds on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup kit netlists layout main test pytest signoff pending records figures plots clean

all: netlists main

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# xschem and Magic source the kit's own rc files and fail far from the cause without them
kit:
	@if [ -z "$(PDK_ROOT)" ]; then \
		echo "PDK_ROOT is not set. Set it to the folder that holds the SKY130 kit (sky130A)."; exit 1; fi
	@if [ ! -f "$(MAGIC_RC)" ] || [ ! -f "$(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc" ]; then \
		echo "No SKY130 kit under PDK_ROOT=$(PDK_ROOT): $(PDK_ROOT)/sky130A/libs.tech is missing or incomplete."; \
		exit 1; fi

netlists: kit $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschemrc | kit
	@mkdir -p build/xschem build/home
	HOME=$(CURDIR)/build/home xschem --rcfile xschemrc -n -s -q -x --netlist_path build/xschem --netlist_filename $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# every leaf cell with a Magic script is drawn
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/lna_*.tcl))

# magic exits 0 when its script fails, so the gds must be fresh
layout: kit $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/paint.tcl | kit
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $<
	test -f $@

main: netlists layout setup
	signoff sim signoff/safegain.toml $(BENCHES) --corner tt --samples 0 --out build/main
	@cat build/main/spec/table.md

test: pytest signoff pending

pytest: setup
	python3 -m pytest -q tests

signoff: netlists layout setup
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# signoff sim exits 1 both for a missed row and for a failed run, so a failed run is told apart
# by the "; see" pointer to its log. A missed row stays in the record and the target goes on.
# $(call checked_sim,COMMAND,RECORD,NAME) appends the output to RECORD
define checked_sim
	output=$$($(1) 2>&1); status=$$?; \
	printf '%s\n' "$$output" | tee -a $(2); \
	if [ $$status -gt 1 ] || printf '%s\n' "$$output" | grep -q '; see '; then \
		echo "$(3) failed" | tee -a $(2); exit 1; fi
endef

# review records outside CI
RECORDS_OUT ?= build/records
PIN_SIM := signoff sim signoff/safegain.toml pin --corner $(CORNERS) --samples 0 -j 3
POWER_SIM := signoff sim signoff/safegain.toml power --corner tt,ff_cold --at vdd=1.62,1.8,1.98 --samples 0 -j 3
MU_WIDE_SIM := signoff sim signoff/safegain.toml sp --corner $(CORNERS) --samples 0 \
	--at start_hz=10e6 --at stop_hz=30e9 --at points=5999 -j 3

records: netlists layout setup
	@mkdir -p doc/records
	@: > doc/records/mode_pin_level.txt
	@$(call checked_sim,$(PIN_SIM) --out $(RECORDS_OUT)/pin,doc/records/mode_pin_level.txt,pin record run)
	@: > doc/records/core_current_vdd.txt
	@$(call checked_sim,$(POWER_SIM) --out $(RECORDS_OUT)/power,doc/records/core_current_vdd.txt,power record run)
	@echo "Least mu of each gain mode from 10 MHz to 30 GHz in 5 MHz steps, whole circuit with every leaf cell" \
		"extracted (hg_mu_min at hg_mu_min_ghz, lg_mu_min at lg_mu_min_ghz): $(MU_WIDE_SIM)" > doc/records/mu_wide.txt
	@$(call checked_sim,$(MU_WIDE_SIM) --out $(RECORDS_OUT)/mu_wide,doc/records/mu_wide.txt,mu_wide record run)

# power-down at tt with enable low, outside CI. The power bench's rows are written for a running
# amplifier, so only the currents of this run are read.
POWER_DOWN_SIM := signoff sim signoff/safegain.toml power --corner tt --at enable_level=0 --samples 0
POWER_DOWN_RECORD := doc/records/power_down_tt.txt

.PHONY: power-down-record

power-down-record: netlists layout setup
	@mkdir -p doc/records
	@echo "make power-down-record: $(POWER_DOWN_SIM), enable driven to 0 V through its 100 ohm driver," \
		"whole circuit with every leaf cell extracted (core_ma is the vdd current, buffer_ma the vdd_buf current)" > $(POWER_DOWN_RECORD)
	@$(call checked_sim,$(POWER_DOWN_SIM) --out $(RECORDS_OUT)/power_down,$(POWER_DOWN_RECORD),power-down run)

# crossings outside CI
# SOURCE=schematic simulates lna_core's bare schematic, which has lost the in-core wire loads
# that extraction replaced
SOURCE ?= extracted
CROSSINGS_SIM = signoff sim crossings/crossings.toml $(if $(filter schematic,$(SOURCE)),--schematic) -j 4
CROSSINGS_OUT := build/crossings/$(SOURCE)
CROSSINGS_RECORD := doc/records/crossings_$(SOURCE).txt

crossing = $(call checked_sim,$(CROSSINGS_SIM) $(1) --out $(CROSSINGS_OUT)/$(2),$(CROSSINGS_RECORD),crossing run $(2))

.PHONY: crossings

crossings: netlists layout setup
	@mkdir -p doc/records
	@: > $(CROSSINGS_RECORD)
	@$(call crossing,sp noise power feed --corner ff_cold_rc_high$(comma)ff_hot_vdd_low$(comma)ff_hot --samples 0,corners)
	@$(call crossing,pad --corner ss_hot$(comma)ss_cold$(comma)ff_cold --samples 0,pad)
	@$(call crossing,lg_half --corner ss_cold$(comma)ff_cold$(comma)ff_cold_rc_high --samples 0,lg_half)
	@$(call crossing,sp --corner ss_hot_rc_low --samples 20,sp_mismatch)
	@$(call crossing,lg_half --corner ff_cold_rc_high --samples 20,lg_half_mismatch)

# views for system simulation
# the S-parameters keep the mixer's 150 fF at rfout and leave out its 500 ohm.
VIEWS_OUT := build/views
VIEWS_SIM := signoff sim records/views.toml views_sp views_noise --corner tt --samples 0 -j 2 --out $(VIEWS_OUT)/run

.PHONY: views

# old view files go first, so a failed run leaves none behind
views: netlists layout setup
	@mkdir -p $(VIEWS_OUT)
	rm -f $(VIEWS_OUT)/safegain_hg.s2p $(VIEWS_OUT)/safegain_lg.s2p $(VIEWS_OUT)/safegain_hg_nf.txt $(VIEWS_OUT)/safegain_lg_nf.txt
	@$(call checked_sim,$(VIEWS_SIM),/dev/null,views run)
	python3 -m safegain.views write $(VIEWS_OUT)/run --corner tt --out $(VIEWS_OUT) --command "$(VIEWS_SIM)"

# datasheet figures and the README's results table
# a missed row still gives its figure, so only a failed run stops the target
figures: netlists layout setup
	@$(call checked_sim,signoff sim signoff/safegain.toml $(BENCHES) --corner $(CORNERS) --samples 0 \
		--out build/figures/corners,/dev/null,corners run)
	@$(call checked_sim,signoff sim signoff/safegain.toml sp power --corner tt --samples 20 \
		--out build/figures/mismatch,/dev/null,mismatch run)
	@$(call checked_sim,signoff sim signoff/lna_core.toml core --corner $(CORNERS) --samples 0 \
		--out build/figures/core,/dev/null,core run)
	PYTHONPATH=$(CURDIR) python3 doc/figures.py

# two-tone intercept in low gain
TWO_TONE_SIM := signoff sim records/two_tone.toml two_tone --corner tt,ff_cold --at pin_dbm=-40,-30 --samples 0
TWO_TONE_OUT := build/two_tone/run
TWO_TONE_RECORD := doc/records/two_tone.txt

.PHONY: two-tone

two-tone: netlists layout setup
	@mkdir -p doc/records
	@echo "Two tones at 2.4400 and 2.4410 GHz in low gain, whole circuit with every leaf cell extracted: $(TWO_TONE_SIM)" \
		> $(TWO_TONE_RECORD)
	@$(call checked_sim,$(TWO_TONE_SIM) -j 4 --out $(TWO_TONE_OUT),$(TWO_TONE_RECORD),two-tone run)
	@for corner in tt ff_cold; do \
		output=$$(python3 -m safegain.twotone levels --settle-db 0.1 $(TWO_TONE_OUT)/spec/two_tone/$${corner}_pin_dbm_* 2>&1); \
		status=$$?; printf '%s\n' "$$output" | tee -a $(TWO_TONE_RECORD); \
		if [ $$status -ne 0 ]; then echo "two-tone levels at $$corner failed" | tee -a $(TWO_TONE_RECORD); exit 1; fi; \
	done
	@$(MAKE) --no-print-directory two-tone-model

# model intercept, same record
TWO_TONE_MODEL := signoff sim signoff/safegain.toml model --corner tt,ff_cold --samples 0

.PHONY: two-tone-model

two-tone-model: netlists layout setup
	@echo "Model bench at the same corners, lg_iip3_dbm from its single tones: $(TWO_TONE_MODEL)" \
		| tee -a $(TWO_TONE_RECORD)
	@$(call checked_sim,$(TWO_TONE_MODEL) --out build/two_tone/model,$(TWO_TONE_RECORD),model run)

# tone reductions of the low-gain intercept against long tones and two tones, outside CI
TONES_OUT := build/tone_records
TONES_RECORD := doc/records/tones.txt
LONG_TONE_SIM := signoff sim records/tones.toml long_tone long_tone_tight --corner tt --at level_dbm=-48,-42,-36 --samples 0 -j 3
TONES_MODEL_SIM := signoff sim signoff/safegain.toml model --corner tt,ss_cold --samples 0 -j 2
TONES_TWO_TONE_SIM := signoff sim records/two_tone.toml two_tone --corner ss_cold --at pin_dbm=-40 --samples 0
FAULT_MODEL_SIM := signoff sim signoff/safegain.toml model --corner ss_cold --samples 0
FAULT_COPY := $(TONES_OUT)/sink_mirror_one
TONES_FIT := python3 -m safegain.tones fit
SETTLED := python3 -m safegain.twotone levels --settle-db 0.1

# $(call model_fit,FOLDER) fits the tones of a model bench run, with a1 from the same run's model
model_fit = $(TONES_FIT) $(1) --model-log $(1)/command.log

# $(call tones_step,WHAT,COMMAND) appends a reduction and its command to the record, and stops when it fails
define tones_step
	echo "$(1): $(2)" >> $(TONES_RECORD); \
	output=$$($(2) 2>&1); status=$$?; \
	printf '%s\n' "$$output" | tee -a $(TONES_RECORD); \
	if [ $$status -ne 0 ]; then echo "$(1) failed" | tee -a $(TONES_RECORD); exit 1; fi
endef

# $(call tones_sim,WHAT,COMMAND,OUT) runs a sign-off simulation for the record
define tones_sim
	echo "$(1): $(2) --out $(3)" >> $(TONES_RECORD)
	@$(call checked_sim,$(2) --out $(3),$(TONES_RECORD),$(1))
endef

.PHONY: tone-records

tone-records: netlists layout setup
	@mkdir -p doc/records
	@echo "Low-gain single tones reduced to their settled phasors by each reduction, and two tones," \
		"whole circuit with every leaf cell extracted" > $(TONES_RECORD)
	@$(call tones_sim,long tones,$(LONG_TONE_SIM),$(TONES_OUT)/long)
	@for bench in long_tone long_tone_tight; do \
		$(call tones_step,$$bench from 700 ns,$(TONES_FIT) --start-ns 700 $(TONES_OUT)/long/spec/$$bench/tt_*); \
		$(call tones_step,$$bench from 24 to 60 ns,$(TONES_FIT) --stop-ns 60 $(TONES_OUT)/long/spec/$$bench/tt_*); \
		$(call tones_step,$$bench from 24 ns to the end,$(TONES_FIT) $(TONES_OUT)/long/spec/$$bench/tt_*); \
	done
	@$(call tones_sim,model bench,$(TONES_MODEL_SIM),$(TONES_OUT)/model)
	@for corner in tt ss_cold; do \
		$(call tones_step,model bench tones at $$corner,$(call model_fit,$(TONES_OUT)/model/spec/model/$$corner)); \
		$(call tones_step,model bench tones at $$corner$(comma) long-tone levels,$(call model_fit,$(TONES_OUT)/model/spec/model/$$corner) --levels -48 -42 -36); \
	done
	@$(call tones_sim,two tones,$(TONES_TWO_TONE_SIM),$(TONES_OUT)/two_tone)
	@$(call tones_step,two tones settled,$(SETTLED) $(TONES_OUT)/two_tone/spec/two_tone/ss_cold_pin_dbm_-40.0)
	@echo "Copy of the project with tests/faults/sink_mirror_one.patch applied, in $(FAULT_COPY)" >> $(TONES_RECORD)
	@rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)
	@rsync -a --exclude /build --exclude /.git ./ $(FAULT_COPY)/
	@cd $(FAULT_COPY) && patch -p1 --quiet < tests/faults/sink_mirror_one.patch && $(MAKE) --no-print-directory netlists layout
	@$(call tones_sim,sink_mirror_one two tones,cd $(FAULT_COPY) && $(TONES_TWO_TONE_SIM),../fault_two_tone)
	@$(call tones_step,sink_mirror_one two tones settled,$(SETTLED) $(TONES_OUT)/fault_two_tone/spec/two_tone/ss_cold_pin_dbm_-40.0)
	@$(call tones_sim,sink_mirror_one model bench,cd $(FAULT_COPY) && $(FAULT_MODEL_SIM),../fault_model)
	@$(call tones_step,sink_mirror_one model bench tones at ss_cold,$(call model_fit,$(TONES_OUT)/fault_model/spec/model/ss_cold))
	@$(call tones_step,sink_mirror_one model bench tones at ss_cold$(comma) long-tone levels,$(call model_fit,$(TONES_OUT)/fault_model/spec/model/ss_cold) --levels -48 -42 -36)

# Cv's strap on the extracted core, outside CI
# --schematic keeps signoff off lna_core's layout, so that it simulates the edited copy that
# records/vdd_strap.toml names, and lna_match, lna_decap and lna_buffer run from their schematics
VDD_STRAP_OUT := build/vdd_strap
VDD_STRAP_RECORD := doc/records/vdd_strap.txt
VDD_STRAP_SIM := signoff sim records/vdd_strap.toml vdd_core --schematic --corner tt --samples 0

.PHONY: vdd-strap

vdd-strap: netlists layout setup
	@mkdir -p doc/records $(VDD_STRAP_OUT)
	signoff extract signoff/safegain.toml lna_core --out $(VDD_STRAP_OUT)/extract --to $(VDD_STRAP_OUT)/extracted
	@echo "make vdd-strap: $(VDD_STRAP_SIM), whole circuit with lna_core extracted and 30 pH" \
		"from its vdd to the top plates of Cv, the other leaf cells from their schematics" > $(VDD_STRAP_RECORD)
	@python3 -m safegain.strap $(VDD_STRAP_OUT)/extracted/lna_core.spice $(VDD_STRAP_OUT)/lna_core.spice \
		--henry 30e-12 | tee -a $(VDD_STRAP_RECORD)
	@$(call checked_sim,$(VDD_STRAP_SIM) --out $(VDD_STRAP_OUT)/run,$(VDD_STRAP_RECORD),vdd-strap run)
	@grep -q '^Lcv_strap ' $(VDD_STRAP_OUT)/run/spec/vdd_core/tt/cells.spice || \
		{ echo "the run did not simulate the edited lna_core" | tee -a $(VDD_STRAP_RECORD); exit 1; }

plots: netlists layout setup
	PYTHONPATH=$(CURDIR) MPLCONFIGDIR=$(CURDIR)/build/cache/matplotlib python3 doc/plots.py
	@for cell in $(DRAWN); do $(KLAYOUT_PYTHON) layout/render.py --cell $$cell || exit 1; done

clean:
	rm -rf build
