# ------------------------------------------------------------------------------
# Makefile    Build, lane and test targets of the Cotbin slice
# ------------------------------------------------------------------------------

CORNER  ?= tt
PYTHON  := build/venv/bin/python
SIGNOFF ?= signoff
CONFIG  := signoff/cotbin.toml

export PYTHONPATH := $(CURDIR)

RTL   := rtl/prbs_gen.sv rtl/precoder.sv rtl/ser32to16.sv rtl/lane_source.sv
LOGIC := $(RTL) rtl/prbs_check.sv rtl/regs.sv rtl/sequencer.sv rtl/synchroniser.sv rtl/cal_search.sv rtl/term_cal.sv \
         rtl/dcc_loop.sv rtl/cotbin_logic.sv

.PHONY: build venv channel rtl lane budget driver taps logic flow test pytest signoff figures datasheet results crossed reference clean
.PHONY: $(NAMES:%=signoff-%)

build: venv channel rtl

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

venv: build/venv/.installed

build/venv/.installed: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Channel fit and logic
# ------------------------------------------------------------------------------

channel: build/channel/cable.spice

build/channel/cable.spice: build/venv/.installed $(wildcard channel/*.py)
	$(PYTHON) -m channel.build build/channel

rtl: build/rtl/lane_source.vvp build/rtl/cotbin_logic.vvp

build/rtl/lane_source.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s lane_source $(RTL)

build/rtl/cotbin_logic.vvp: $(LOGIC)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s cotbin_logic $(LOGIC)

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

lane: build
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER)

budget: build
	$(SIGNOFF) sim $(CONFIG) budget --corner $(CORNER)

driver: build
	$(SIGNOFF) sim $(CONFIG) driver --corner $(CORNER)

taps: build
	$(SIGNOFF) sim $(CONFIG) taps --corner $(CORNER)

logic: build
	$(SIGNOFF) sim $(CONFIG) logic

flow: venv
	$(SIGNOFF) sim $(CONFIG) flow

# ------------------------------------------------------------------------------
# Figures, datasheet and results table, from the last signoff run
# ------------------------------------------------------------------------------

RUN := build/signoff/cotbin/spec

figures: build
	$(PYTHON) -m channel.plot_loss build/channel doc/figures/channel_loss.png
	$(PYTHON) -m reports.plot_eye $(RUN)/lane/tt doc/figures/lane_eye_tt.png --title "far-end eye at tt, one alignment of the aggressors, schematic"
	$(PYTHON) -m reports.plot_eye $(RUN)/lane/ss doc/figures/lane_eye_ss.png --title "far-end eye at ss, one alignment of the aggressors, schematic"
	$(PYTHON) -m reports.plot_budget $(RUN)/budget/ss doc/figures/budget_margin_ss.png --title "budget at ss, model on schematic blocks"
	$(PYTHON) -m reports.plot_training $(RUN)/lane/ss doc/figures/training_ss.png --title "bring-up of the ss lane, 105 C, schematic decision tables"

# RUN may name the run folder or its spec/ folder
datasheet: venv
	$(PYTHON) -m reports.datasheet $(patsubst %/spec,%,$(RUN:%/=%)) doc/datasheet.md

results: venv
	$(PYTHON) -m reports.results_table $(patsubst %/spec,%,$(RUN:%/=%))

# ------------------------------------------------------------------------------
# Crossed corners, each block's shortest bench (not run by test or CI)
# ------------------------------------------------------------------------------

CROSSED := ss_cold,ff_hot_low,ss_rc_low,ff_rc_high

# A row that sweeps temperature replaces the corner's own, so the driver runs
# again at 27 C for the two passive crossings, into a folder of its own.
crossed: build
	$(SIGNOFF) sim corners/crossed.toml taps --corner $(CROSSED) -j 4
	$(SIGNOFF) sim corners/crossed.toml cml --corner $(CROSSED) -j 4
	$(SIGNOFF) sim corners/crossed.toml cmos --corner $(CROSSED) -j 4
	$(SIGNOFF) sim corners/crossed.toml dcc --corner $(CROSSED) -j 4
	$(SIGNOFF) sim corners/crossed.toml driver --corner $(CROSSED) -j 4
	$(SIGNOFF) sim corners/crossed.toml driver --corner ss_rc_low,ff_rc_high --at temp=27 -j 4 \
		--out build/signoff/crossed.sim.driver_27c
	$(SIGNOFF) sim corners/crossed.toml budget --corner $(CROSSED) -j 4
	$(SIGNOFF) sim corners/crossed.toml comparator --corner $(CROSSED) -j 2
	$(SIGNOFF) sim corners/crossed.toml termination --corner $(CROSSED) -j 2
	$(SIGNOFF) sim corners/crossed.toml corrector --corner $(CROSSED) --samples 0 --at comparator_phases=1 -j 3

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# Every configuration in signoff/, less the locked limits that they include
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NAMES   := $(CONFIGS:signoff/%.toml=%)

# The tests take about ten minutes on one core, so they run beside the
# sign-off runs instead of ahead of them. Each run's last line is printed
# again at the end, below the long logs of the runs.
test: build
	@status=0; \
	$(MAKE) --no-print-directory --output-sync=target -j$(words pytest $(NAMES)) pytest signoff || status=$$?; \
	echo; echo "== Verdict of each configuration"; \
	for name in $(NAMES); do \
		printf '%-16s %s\n' "$$name" "$$(tail -n 1 build/signoff/$$name.log 2>/dev/null || echo 'no log')"; \
	done; \
	exit $$status

# Frozen reference deck, whose CPU seconds R set the unit L = 23 R
reference: venv
	$(PYTHON) -m reports.reference_cpu build/reference

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: $(NAMES:%=signoff-%)

# Each run goes to its own folder. Its commit and tree state are taken before
# the run and its CPU time (signoff and every tool under it) by GNU time. Both
# files move into the folder after the run, because signoff empties the folder
# first and a later run of its own must not find them.
$(NAMES:%=signoff-%): signoff-%: build
	@mkdir -p build/signoff
	@rm -f build/signoff/$*.source build/signoff/$*.cpu
	$(PYTHON) -m reports.run_source build/signoff/$*.source
	@status=0; \
	env time -o build/signoff/$*.cpu -f 'user_seconds = %U\nsystem_seconds = %S' \
		$(SIGNOFF) run signoff/$*.toml --out build/signoff/$* -j $$(nproc) >build/signoff/$*.log 2>&1 || status=$$?; \
	cat build/signoff/$*.log; \
	mv build/signoff/$*.source build/signoff/$*/source.txt || status=1; \
	mv build/signoff/$*.cpu build/signoff/$*/cpu.txt || status=1; \
	tail -n 1 build/signoff/$*.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	exit $$status

clean:
	rm -rf build
