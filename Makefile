PYTHON ?= python3
VENV   := .venv
BB     := $(VENV)/bin/bondbreak
# the library's corners, and those left out while the kit median misses there
LIB_CORNERS := tt_025C_1v80
LEFT_OUT_CORNERS := ss_100C_1v60 ff_n40C_1v95
# The library's cells, and those left out while their timed paths miss. Keep the list in step with
# signoff/fresh.toml and aged.toml, which name the same cells.
LIBRARY_CELLS := sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__inv_8,sky130_fd_sc_hd__a2bb2oi_1,sky130_fd_sc_hd__mux2i_2
LEFT_OUT := sky130_fd_sc_hd__nor3_1,sky130_fd_sc_hd__ebufn_2
# CI's fixed sample of the library, built in build/ci/ with SAMPLE=ci. The [[rebuilt]] entries of
# signoff/ci_*.toml compare the committed samples in liberty/ with it.
CI_CELLS := sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__a2bb2oi_1,sky130_fd_sc_hd__mux2i_2
# device tables, all seven or CI's two, both in build/luts/ where the signoff configs read them
LUT_DEVICES := nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt pfet_01v8_lvt nfet_g5v0d10v5 pfet_g5v0d10v5
CI_LUT_DEVICES := nfet_01v8 pfet_01v8 pfet_01v8_hvt
ifeq ($(SAMPLE),ci)
RUNS   := tt_025C_1v80:$(CI_CELLS)
BUILD  := build/ci
SIGNOFF_CONFIGS := signoff/ci_fresh.toml signoff/ci_aged.toml
LUTS   := $(CI_LUT_DEVICES)
LUT_SIGNOFF := signoff/ci_devices.toml
else ifeq ($(SAMPLE),)
CELLS  ?= $(LIBRARY_CELLS)
CORNERS ?= $(LIB_CORNERS)
RUNS   := $(foreach c,$(CORNERS),$(c):$(CELLS))
BUILD  ?= build
SIGNOFF_CONFIGS := signoff/fresh.toml signoff/aged.toml
LUTS   := $(LUT_DEVICES)
LUT_SIGNOFF := signoff/devices.toml
else
$(error SAMPLE is 'ci' or unset, not '$(SAMPLE)')
endif
# each run is CORNER:CELLS, and a recipe line `$(EACH) <command using $$c and $$cells>` runs for each
EACH = for r in $(RUNS); do c=$${r%%:*}; cells=$${r\#*:}; 
DONE = || exit 1; done
PROFILE ?= ci
JOBS   ?=
export OMP_NUM_THREADS := 1
export PDK_ROOT ?= /opt/pdk
# the tree's own sources come first, also in a copy of the project that signoff plants a fault in
export PYTHONPATH := $(CURDIR)/src

comma := ,
.PHONY: fit fit-loop study luts char age derate paths test signoff left-out left-out-corners liberty report report-corners pending hand-ledger drive-gate hand-checks

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

# THE LIBRARY
char: $(VENV)/installed
	$(EACH) $(BB) char --corner $$c --cells $$cells --build $(BUILD) $(if $(JOBS),--jobs $(JOBS)) $(DONE)

# the stress benches run once, in the first corner's run; the other corners' runs find them cached
age: char
	$(EACH) $(BB) age --profile profiles/$(PROFILE).toml --corners $$c --cells $$cells --build $(BUILD) $(if $(JOBS),--jobs $(JOBS)) $(DONE)

derate: age
	$(EACH) $(BB) derate --profile profiles/$(PROFILE).toml --corners $$c --cells $$cells --build $(BUILD) $(DONE)

paths: derate
	$(EACH) $(BB) paths --profile profiles/$(PROFILE).toml --corners $$c --cells $$cells --build $(BUILD) $(if $(JOBS),--jobs $(JOBS)) $(DONE)

# one pytest-xdist worker per core this run may use (nproc follows taskset; OMP_NUM_THREADS, which
# nproc also follows, is 1 here), each test module on one worker, each worker in its own build/tests/gwN/
TEST_WORKERS ?= $(shell env -u OMP_NUM_THREADS nproc)
test: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q --durations=12 -n $(TEST_WORKERS) --dist loadfile

signoff: derate
	for c in $(SIGNOFF_CONFIGS); do signoff run $(if $(JOBS),-j $(JOBS)) $$c || exit 1; done

# CELLS AND CORNERS LEFT OUT
# `bondbreak age` exits 1 here while the left-out cells' findings are not rows of signoff/pending
LEFT_OUT_BUILD := build/left_out
LEFT_OUT_CORNER := tt_025C_1v80
left-out: $(VENV)/installed
	$(BB) char --corner $(LEFT_OUT_CORNER) --cells $(CELLS),$(LEFT_OUT) --build $(LEFT_OUT_BUILD) $(if $(JOBS),--jobs $(JOBS))
	-$(BB) age --profile profiles/$(PROFILE).toml --corners $(LEFT_OUT_CORNER) --cells $(CELLS),$(LEFT_OUT) --build $(LEFT_OUT_BUILD) $(if $(JOBS),--jobs $(JOBS))
	$(BB) derate --profile profiles/$(PROFILE).toml --corners $(LEFT_OUT_CORNER) --cells $(CELLS),$(LEFT_OUT) --build $(LEFT_OUT_BUILD)
	$(BB) paths --profile profiles/$(PROFILE).toml --corners $(LEFT_OUT_CORNER) --cells $(CELLS),$(LEFT_OUT) --build $(LEFT_OUT_BUILD) $(if $(JOBS),--jobs $(JOBS))

# `bondbreak age` exits 1 here, as the corners are not in the library and their findings are not rows
# of signoff/pending. The fresh sign-off fails while the kit median misses there.
CORNERS_BUILD := build/corners
left-out-corners: $(VENV)/installed
	for c in $(LEFT_OUT_CORNERS); do $(BB) char --corner $$c --cells $(LIBRARY_CELLS) --build $(CORNERS_BUILD) $(if $(JOBS),--jobs $(JOBS)) || exit 1; done
	-$(BB) age --profile profiles/$(PROFILE).toml --corners $(subst $(eval) ,$(comma),$(LEFT_OUT_CORNERS)) --cells $(LIBRARY_CELLS) --build $(CORNERS_BUILD) $(if $(JOBS),--jobs $(JOBS))
	$(BB) derate --profile profiles/$(PROFILE).toml --corners $(subst $(eval) ,$(comma),$(LEFT_OUT_CORNERS)) --cells $(LIBRARY_CELLS) --build $(CORNERS_BUILD)
	-$(BB) paths --profile profiles/$(PROFILE).toml --corners $(subst $(eval) ,$(comma),$(LEFT_OUT_CORNERS)) --cells $(LIBRARY_CELLS) --build $(CORNERS_BUILD) $(if $(JOBS),--jobs $(JOBS))
	-signoff run $(if $(JOBS),-j $(JOBS)) signoff/corners_fresh.toml
	signoff run $(if $(JOBS),-j $(JOBS)) signoff/corners_aged.toml

# SIGNOFF'S FAULT COPIES
# The [[fault]] entries of signoff/aged.toml run these in a copy of the project. The builds remake the
# test profiles' ledgers and aged netlists, and the checks read them.
HAND_PROFILES := hand duty25 duty75
hand-ledger: $(VENV)/installed
	for p in $(HAND_PROFILES); do $(BB) age --profile tests/cases/profiles/$$p.toml --build build/tests \
	  --cells sky130_fd_sc_hd__inv_1 --stage ledger || exit 1; done
drive-gate: $(VENV)/installed
	$(BB) age --profile tests/cases/profiles/hand.toml --build build/tests --cells sky130_fd_sc_hd__inv_1 --stage netlists
hand-checks: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q tests/flow/test_aged_hand.py -k "source or duty"

# COMMITTED SAMPLES, REPORTS AND THE PENDING LIST
liberty: paths
	@test "$(SAMPLE)" = ci || { echo "make liberty: the committed samples are CI's sample: make liberty SAMPLE=ci"; exit 1; }
	$(EACH) cp $(BUILD)/lib/fresh/$$c.lib liberty/bondbreak_sky130_fd_sc_hd__$$c.lib && \
	  cp $(BUILD)/lib/eol/$(PROFILE)__$$c.lib liberty/bondbreak_sky130_fd_sc_hd__$${c}_eol_$(PROFILE).lib && \
	  cp $(BUILD)/derate/$(PROFILE)__$$c.tcl liberty/derate_$(PROFILE)__$$c.tcl && \
	  cp $(BUILD)/derate/$(PROFILE)__$$c.csv liberty/derate_$(PROFILE)__$$c.csv $(DONE)
	cp $(BUILD)/aged/$(PROFILE)__tt_025C_1v80/ledger.csv liberty/ledger_$(PROFILE)__tt_025C_1v80.csv

RUN ?= make signoff on $(shell date -u +%Y-%m-%d)
report: $(VENV)/installed
	$(EACH) f=docs/findings/fresh_$$c.md; $(BB) report --corner $$c --run "$(RUN)" $$([ -f $$f ] && echo --findings $$f) && \
	  $(BB) report --corner $$c --profile $(PROFILE) --run "$(RUN)" && \
	  $(BB) report --corner $$c --profile $(PROFILE) --derate --run "$(RUN)" $(DONE)

# the reports of the corners left out, from the last `make left-out-corners` (its signoff runs write
# build/signoff/corners_fresh/ and corners_aged/)
report-corners: $(VENV)/installed
	for c in $(LEFT_OUT_CORNERS); do \
	  $(BB) report --corner $$c --build $(CORNERS_BUILD) --signoff-dir build/signoff/corners_fresh --run "$(RUN)" && \
	  $(BB) report --corner $$c --profile $(PROFILE) --build $(CORNERS_BUILD) --signoff-dir build/signoff/corners_aged --run "$(RUN)" && \
	  $(BB) report --corner $$c --profile $(PROFILE) --derate --build $(CORNERS_BUILD) --run "$(RUN)" || exit 1; done

pending: $(VENV)/installed
	$(BB) pending

# DEVICE TABLES
luts: $(VENV)/installed
	$(BB) lut build $(LUTS) --build $(BUILD) $(if $(JOBS),--jobs $(JOBS))
	$(BB) lut check $(LUTS) --build $(BUILD) $(if $(JOBS),--jobs $(JOBS))
	signoff run $(if $(JOBS),-j $(JOBS)) $(LUT_SIGNOFF)
	$(if $(SAMPLE),,$(BB) lut report --run "make luts of $$(date -u +%Y-%m-%d) at commit $$(git rev-parse --short HEAD)")

# FITTING
# CI judges the synthetic refit by signoff/fit.toml and runs the chapter's case; without SAMPLE the
# reports in reports/ are written anew
FIT_CASES := hcd_both hcd_p20 nbti_both knee_short
FIT_SEED := 1
FIT_RUN = make fit of $$(date -u +%Y-%m-%d) at commit $$(git rev-parse --short HEAD)
fit: $(VENV)/installed
	$(BB) fit chapter --report $(if $(SAMPLE),$(BUILD)/fit/fit_chapter.md,reports/fit_chapter.md) --run "$(FIT_RUN)"
	$(if $(SAMPLE),,for c in $(FIT_CASES); do $(BB) fit synthetic tests/cases/fit/$$c.toml --seed $(FIT_SEED) \
	  --build $(BUILD) --report reports/fit_$$c.md --run "$(FIT_RUN)" || exit 1; done)
	signoff run $(if $(JOBS),-j $(JOBS)) signoff/fit.toml

# The loop from data to an EOL library: the knee-short case's one-slope profile ages inv_1, whose EOL
# library signoff/loop_aged.toml judges. `bondbreak age` there exits 1 while its findings are not rows
# of signoff/pending: the loop's findings are not listed, as its profile is no mission's.
LOOP_BUILD := build/loop
LOOP_PROFILE := $(LOOP_BUILD)/fit_knee_short.toml
fit-loop: $(VENV)/installed
	$(BB) fit synthetic tests/cases/fit/knee_short.toml --seed $(FIT_SEED) --build $(LOOP_BUILD) \
	  --profile profiles/ci.toml --out $(LOOP_PROFILE)
	$(BB) char --corner tt_025C_1v80 --cells sky130_fd_sc_hd__inv_1 --build $(LOOP_BUILD) $(if $(JOBS),--jobs $(JOBS))
	-$(BB) age --profile $(LOOP_PROFILE) --corners tt_025C_1v80 --cells sky130_fd_sc_hd__inv_1 --build $(LOOP_BUILD) $(if $(JOBS),--jobs $(JOBS))
	signoff run $(if $(JOBS),-j $(JOBS)) signoff/loop_aged.toml

# DRIVER STUDY
# It reads the device tables of nfet_01v8 and pfet_01v8_hvt in build/luts/ (make luts). CI runs the
# default load into build/; without SAMPLE both loads go into reports/.
STUDY_RUN = make study of $$(date -u +%Y-%m-%d) at commit $$(git rev-parse --short HEAD)
study: $(VENV)/installed
	$(BB) study drivers --profile profiles/$(PROFILE).toml --build $(BUILD) --run "$(STUDY_RUN)" \
	  $(if $(SAMPLE),--report $(BUILD)/study/study_drivers_$(PROFILE).md,--both-loads) $(if $(JOBS),--jobs $(JOBS))

# CHARLIB SIDE BY SIDE
# CharLib 1.0.0 runs in its own environment through bondbreak.charlib.launch, which runs each of its
# decks by `ngspice -b` and hands the .meas results back. `bondbreak charlib config` regenerates the
# committed charlib/*.yml and wrappers. Both tools then characterise the cells at the kit's 7 x 7
# points, one job each, from an empty cache, one after the other on core CHARLIB_CORE.
CHARLIB_VENV := .venv-charlib
CHARLIB_BUILD := build/charlib
CHARLIB_CORE ?= 0
CHARLIB_CORNER := tt_025C_1v80
CHARLIB_LIB := charlib_sky130_fd_sc_hd__$(CHARLIB_CORNER)
# charlib/explained.md explains the three largest differences of a run of the library's cells. A run
# of other cells sets CHARLIB_EXPLAINED= and its report lists the three unexplained.
CHARLIB_CELLS ?= $(LIBRARY_CELLS)
CHARLIB_EXPLAINED ?= charlib/explained.md
# wall, user and system seconds, children included
TIME_TO = /usr/bin/time -f "%e %U %S" -o
.PHONY: charlib
$(CHARLIB_VENV)/installed: charlib/requirements.txt pyproject.toml
	$(PYTHON) -m venv $(CHARLIB_VENV)
	$(CHARLIB_VENV)/bin/pip install --quiet --disable-pip-version-check -r charlib/requirements.txt
	$(CHARLIB_VENV)/bin/pip install --quiet --disable-pip-version-check --no-deps -e .
	touch $@

charlib: $(VENV)/installed $(CHARLIB_VENV)/installed
	$(BB) charlib config --corner $(CHARLIB_CORNER) --cells $(CHARLIB_CELLS) --build $(BUILD)
	rm -rf $(CHARLIB_BUILD)/charlib $(CHARLIB_BUILD)/ours
	mkdir -p $(CHARLIB_BUILD)/ours
	PYTHONHASHSEED=0 $(TIME_TO) $(CHARLIB_BUILD)/charlib.time taskset -c $(CHARLIB_CORE) \
	  $(CHARLIB_VENV)/bin/python -m bondbreak.charlib.launch --work $(CHARLIB_BUILD)/charlib \
	  --spiceinit $(BUILD)/charlib/spiceinit charlib/$(CHARLIB_LIB).yml > $(CHARLIB_BUILD)/charlib.out
	$(TIME_TO) $(CHARLIB_BUILD)/ours.time taskset -c $(CHARLIB_CORE) \
	  $(BB) char --corner $(CHARLIB_CORNER) --cells $(CHARLIB_CELLS) --grid kit --jobs 1 \
	  --netlist '$(BUILD)/extracted/{cell}.spice' --build $(CHARLIB_BUILD)/ours \
	  --out $(CHARLIB_BUILD)/ours/kit_grid.lib
	$(BB) charlib compare --corner $(CHARLIB_CORNER) --cells $(CHARLIB_CELLS) --build $(BUILD) \
	  --ours $(CHARLIB_BUILD)/ours/kit_grid.lib \
	  --theirs $(CHARLIB_BUILD)/charlib/results/$(CHARLIB_LIB).lib \
	  --times $(CHARLIB_BUILD) --decks $(CHARLIB_BUILD)/charlib/runs \
	  --report reports/charlib_$(CHARLIB_CORNER).md $(if $(CHARLIB_EXPLAINED),--explained $(CHARLIB_EXPLAINED)) \
	  --run "make charlib of $$(date -u +%Y-%m-%d) at commit $$(git rev-parse --short HEAD)"
