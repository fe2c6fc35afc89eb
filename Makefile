# ==============================================================================
# Makefile  seatune netlists, benches, tests and sign-off
# ==============================================================================

SHELL      := /bin/bash
.SECONDEXPANSION:

# The project's Python runs in a virtual environment under build/, since a
# system Python may refuse pip installs. Its bin/ comes first on PATH, so the
# benches' post commands (python3 -m seatune...) run there as well.
HOST_PYTHON ?= python3
VENV       := $(abspath build/venv)
PYTHON     := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG     := signoff/seatune.toml
CORNER     ?= tt
BENCH      ?= ap

CELLS      := seatune_ta seatune_ccii seatune_camp seatune_cap \
              seatune_ref seatune_bias seatune_buf seatune_level
NETLISTS   := $(CELLS:%=build/netlists/%.spice)

.PHONY: all setup netlists layout figures sim typ mismatch test check signoff clean

BENCHES    := ap lp thd idd wake buf tl servo job noise

# The drawn conveyor core
DRAWN      := seatune_ta seatune_ccii seatune_camp
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS    := $(foreach cell,$(DRAWN),build/layout/$(cell)/$(cell).gds)

all: netlists layout

# ---- set-up -----------------------------------------------------------------

setup: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	$(HOST_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest
	touch $@

# ---- netlists ---------------------------------------------------------------

netlists: $(NETLISTS)

# xschem writes the top of a schematic as a commented subcircuit, so the
# comment marks are taken off to make it includable.
build/netlists/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) -N $*.raw.spice $< > $(@D)/$*.log 2>&1
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' \
	    $(@D)/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; exit 1; }

# ---- layout -------------------------------------------------------------------

layout: $(LAYOUTS)

# Each script reads its device sizes from the schematic netlist and writes
# the .mag and GDS files into its own folder.
build/layout/%.gds: layout/$$(notdir $$*).tcl layout/core.tcl build/netlists/$$(notdir $$*).spice
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../../layout/$(notdir $*).tcl < /dev/null > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "no GDS written for $*"; exit 1; }

# The datasheet's plots: the drawn core, and the all-pass, low-pass and
# wake-up curves from model and wake bench runs at tt. The pole plot comes
# from make model-sweep.
FIGURES    := doc/figures/core_layout.png doc/figures/allpass.png \
              doc/figures/lowpass.png doc/figures/wake.png
FIGURE_RUNS := build/figures

figures: $(FIGURES)

doc/figures/core_layout.png: tools/layout_png.py $(LAYOUTS)
	$(PYTHON_EXE) tools/layout_png.py $@ $(LAYOUTS)

$(FIGURE_RUNS)/model.log $(FIGURE_RUNS)/wake.log: $(FIGURE_RUNS)/%.log: setup netlists layout
	@mkdir -p $(@D)
	signoff sim $(CONFIG) $* --corner tt --out $(FIGURE_RUNS)/$* > $@ 2>&1 || { tail -5 $@; exit 1; }

doc/figures/allpass.png doc/figures/lowpass.png: doc/figures/%.png: $(FIGURE_RUNS)/model.log tools/datasheet_plots.py
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/datasheet_plots.py $* $(FIGURE_RUNS)/model $@

doc/figures/wake.png: $(FIGURE_RUNS)/wake.log tools/datasheet_plots.py
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/datasheet_plots.py wake $(FIGURE_RUNS)/wake $@

# ---- simulation ---------------------------------------------------------------

sim: setup netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Every bench once at one corner; figures land in build/typ/BENCH.log.
typ: setup netlists
	@mkdir -p build/typ
	@status=0; for bench in $(BENCHES); do \
	    echo "== $$bench"; \
	    signoff sim $(CONFIG) $$bench --corner $(CORNER) > build/typ/$$bench.log 2>&1 || status=1; \
	    grep -E ' = |=' build/typ/$$bench.log | grep -v '^Not a sign-off' ; \
	done; exit $$status

# Thirty fixed-seed mismatch samples of the ap bench at tt and ss_hot, with
# the spread of the poles recorded, misses too.
RECORD_CORNERS := tt ss_hot
RECORD         := doc/records/pole_mismatch.txt

mismatch: setup netlists
	@mkdir -p $(dir $(RECORD))
	@echo "# signoff sim $(CONFIG) ap --corner CORNER: 30 samples, extracted core, other blocks schematic" > $(RECORD)
	@for corner in $(RECORD_CORNERS); do \
	    signoff sim $(CONFIG) ap --corner $$corner > build/mismatch_$$corner.log 2>&1; \
	    grep -E '^ap [a-z_]+ mismatch: ' build/mismatch_$$corner.log | tr ',' '\n' \
	        | grep -E 'pole_code[027]_mhz|^ap ' >> $(RECORD) \
	        || { echo "ap at $$corner printed no mismatch line"; exit 1; }; \
	done
	@cat $(RECORD)

# ---- recorded runs ------------------------------------------------------------------
# Runs too long or too special for CI. Each writes its record in doc/records,
# misses included, and fails when a run or the record fails. The corners are
# defined in tools/records.toml.
RECORDS_CONFIG := tools/records.toml
FIVE_CORNERS   := tt,ss_hot,ss_cold,ff_cold,ff_hot
CROSSINGS      := ss_cold_3v6,ff_hot_3v0,ss_pbcs_cold,ss_pbcs_hot,ff_pwcs_cold,ff_pwcs_hot

crossings: RUN_BENCHES := tl servo buf bias ap headroom
crossings: RUN_CORNERS := $(CROSSINGS)
soa:       RUN_BENCHES := soa
soa:       RUN_CORNERS := $(FIVE_CORNERS)
iref-open: RUN_BENCHES := iref_open
iref-open: RUN_CORNERS := tt,ss_cold,ff_hot
code-step: RUN_BENCHES := code_step
code-step: RUN_CORNERS := $(FIVE_CORNERS)

.PHONY: crossings soa iref-open code-step x-gain model-sweep

crossings soa iref-open code-step: setup netlists layout
	@mkdir -p build/records doc/records
	@run="signoff sim $(RECORDS_CONFIG) $(RUN_BENCHES) --corner $(RUN_CORNERS) -j 2 --out build/records/$@"; \
	echo "$$run"; status=0; \
	$$run > build/records/$@.log 2>&1 || status=$$?; \
	$(PYTHON) -m seatune.record $(subst -,_,$@) build/records/$@ --log build/records/$@.log \
	    --corners $(RUN_CORNERS) --command "make $@: $$run" --status $$status \
	    --record doc/records/$(subst -,_,$@).txt || status=1; \
	exit $$status

# The model over temperature: the model bench at the five corners gives each
# process its header and the transistors' corner points, and the sweep runs
# the blocks and the macro at every 10 C at tt, ss and ff.
MODEL_SWEEP := build/model-sweep
comma       := ,

model-sweep: setup netlists layout
	@mkdir -p $(MODEL_SWEEP) doc/records doc/figures
	@run="signoff sim $(CONFIG) model --corner $(FIVE_CORNERS) -j 3 --out $(MODEL_SWEEP)/corners"; \
	echo "$$run"; $$run > $(MODEL_SWEEP)/corners.log 2>&1 || { tail -5 $(MODEL_SWEEP)/corners.log; exit 1; }
	$(PYTHON) -m seatune.model sweep $(MODEL_SWEEP)/corners/spec/model --out $(MODEL_SWEEP)/points \
	    --record doc/records/model_sweep.txt -j 4 \
	    --command "make model-sweep: seatune.model sweep after the model bench at $(FIVE_CORNERS)"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/datasheet_plots.py poles $(MODEL_SWEEP) doc/figures/pole_temperature.png
	@echo "distortion from the model at the five corners"
	@for corner in $(subst $(comma), ,$(FIVE_CORNERS)); do echo $$corner; done | \
	xargs -P 3 -I{} sh -c 'mkdir -p $(MODEL_SWEEP)/thd/{} && rm -f $(MODEL_SWEEP)/thd/{}.txt && \
	    $(PYTHON) -m seatune.distortion $(MODEL_SWEEP)/thd/{} \
	        --header $(MODEL_SWEEP)/corners/spec/model/{}/header.spice \
	        --netlist $(MODEL_SWEEP)/corners/spec/model/{}/cells.spice \
	        --macro-log $(MODEL_SWEEP)/corners/spec/model/{}/macro.log \
	        --out $(MODEL_SWEEP)/thd/{}.txt > $(MODEL_SWEEP)/thd/{}.log 2>&1 || true'
	@{ echo "# make model-sweep: seatune.distortion on the model bench's runs at $(FIVE_CORNERS)"; echo; \
	  for corner in $(subst $(comma), ,$(FIVE_CORNERS)); do echo "## $$corner"; echo; \
	      if [ -f $(MODEL_SWEEP)/thd/$$corner.txt ]; then cat $(MODEL_SWEEP)/thd/$$corner.txt; \
	      else echo "failed: $$(tail -1 $(MODEL_SWEEP)/thd/$$corner.log)"; fi; echo; done; } \
	  > doc/records/model_thd.txt
	@! grep -q '^failed:' doc/records/model_thd.txt || { echo "some distortion runs failed; see doc/records/model_thd.txt"; exit 1; }

# The y-to-x gain of the x stage in both states at the five corners, from the
# tl bench; design note 20 gives the cause of the low-pass figure.
XGAIN_RECORD := doc/records/x_gain_lp.txt

x-gain: setup netlists layout
	@mkdir -p build/records doc/records
	@run="signoff sim $(CONFIG) tl --corner $(FIVE_CORNERS) -j 2 --out build/records/x-gain"; \
	echo "$$run"; $$run > build/records/x-gain.log 2>&1 || exit 1; \
	{ echo "# make x-gain: $$run"; echo; \
	  grep -E '^Not a sign-off' build/records/x-gain.log; \
	  echo "Cells that signoff does not name as schematic run from their extracted layout."; \
	  echo "The plan asks a of 0.97 or more; design note 20 gives the cause of the low-pass miss."; echo; \
	  printf '%-8s  %-8s  %-10s  %-8s  %-8s\n' corner y_to_x y_to_x_lp gmrx_ap gmrx_lp; \
	  grep -E '^tl [a-z_]+: ' build/records/x-gain.log | sed -E 's/^tl ([a-z_]+): .*/\1 &/' | \
	  awk '{ corner = $$1; line = $$0; \
	         n = split("y_to_x y_to_x_lp gmrx_ap gmrx_lp", key, " "); \
	         out = sprintf("%-8s", corner); \
	         for (i = 1; i <= n; i++) { if (match(line, key[i] "=[-0-9.e+]+")) \
	             { v = substr(line, RSTART + length(key[i]) + 1, RLENGTH - length(key[i]) - 1) } \
	             else { print "no " key[i] " at " corner > "/dev/stderr"; exit 1 }; \
	             out = out sprintf("  %-8s", v) } print out }'; \
	} > $(XGAIN_RECORD) && cat $(XGAIN_RECORD)


# ---- tests and sign-off ------------------------------------------------------------

test: setup
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/: the macro's models one and each drawn
# block's analog one. Each run's log lands in build/signoff-NAME.log.
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: setup netlists layout
	@set -o pipefail; status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    signoff run $$config 2>&1 | tee build/signoff-$$name.log || status=1; \
	done; exit $$status

# The pending list is printed whatever the verdicts.
check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	echo "== open items (signoff/pending)"; cat signoff/pending; exit $$status

clean:
	rm -rf build
