# bondbreak: thin targets over the `bondbreak` command and the machine's `signoff`.
#   make char     characterise the library's cells (CELLS: inv_1, inv_8, a2bb2oi_1, mux2i_2) at each
#                 of the library's corners (CORNERS: tt_025C_1v80) on the kit layouts extracted by
#                 `signoff extract` (build/extracted/) -> build/lib/fresh/<corner>.lib
#   make age      age them by profiles/$(PROFILE).toml at each corner -> build/aged/, build/lib/eol/
#   make derate   aged/fresh derates for OpenSTA, per corner -> build/derate/
#   make paths    Yosys mapping and OpenSTA with SDF on each library, and the timed-path accuracy
#                 gate (fresh and EOL chains against ngspice, 10 %), per corner
#   make test     unit and flow tests
#   make signoff  characterise, age and derate, then `signoff run` (-j $(JOBS) when set) on
#                 signoff/fresh.toml and signoff/aged.toml (only SIGNOFF PASS is signed off); with
#                 SAMPLE=ci, CI's sample of the library in build/ci/, on signoff/ci_*.toml
#   make left-out characterise, age and derate the library's cells with the cells left out of it
#                 (LEFT_OUT), at tt_025C_1v80, in build/left_out/, and run the timed-path gate there:
#                 it fails while their paths miss (signoff/pending names each with its error)
#   make left-out-corners  the library's cells fresh and aged at the corners left out of it
#                 (LEFT_OUT_CORNERS: ss_100C_1v60, ff_n40C_1v95) in build/corners/, derates, timed
#                 paths, and `signoff run` on signoff/corners_*.toml (the fresh one fails while the
#                 kit median misses there)
#   make liberty  refresh the committed samples (fresh and EOL Liberty, derates, the ledger) from
#                 CI's sample: make liberty SAMPLE=ci
#   make report   reports/fresh_<corner>.md, eol_<profile>_<corner>.md and derate_<profile>_<corner>.md
#                 of each corner from the last runs; `make report-corners`, the same of the corners
#                 left out, from the last `make left-out-corners`
#   make pending  print signoff/pending; fails if an accuracy gate stands on it
#   make luts     the device look-up tables (LUT_DEVICES, or CI's two with SAMPLE=ci) in build/luts/,
#                 their check at unseen points (the accuracy gate, `bondbreak lut check`), `signoff run`
#                 on signoff/devices.toml (ci_devices.toml), and without SAMPLE reports/luts.md
#   make charlib  CharLib 1.0.0 beside `bondbreak char` on the library's cells at the kit's points,
#                 both timed at one job on one core -> reports/charlib_tt_025C_1v80.md

PYTHON ?= python3
VENV   := .venv
BB     := $(VENV)/bin/bondbreak
# The library's corners, and the corners left out of it while the kit median misses there
# (signoff/pending, brief:corner:*; `make left-out-corners` builds them).
LIB_CORNERS := tt_025C_1v80
LEFT_OUT_CORNERS := ss_100C_1v60 ff_n40C_1v95
# The library's cells (signoff/fresh.toml and aged.toml list the same), and the cells left out of it
# while their timed paths miss (README, "Cells left out").
LIBRARY_CELLS := sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__inv_8,sky130_fd_sc_hd__a2bb2oi_1,sky130_fd_sc_hd__mux2i_2
LEFT_OUT := sky130_fd_sc_hd__nor3_1,sky130_fd_sc_hd__ebufn_2
# CI's fixed sample of the library (README, "CI"): with SAMPLE=ci every target builds these cells at
# these corners in build/ci/ and `make signoff` judges them by signoff/ci_*.toml, whose [[rebuilt]]
# entries compare the committed samples (liberty/) with them.
CI_CELLS := sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__a2bb2oi_1,sky130_fd_sc_hd__mux2i_2
# The device tables (`make luts`): all seven devices, or CI's sample of them (README, "CI"); the
# tables are in build/luts/ either way, where signoff/devices.toml and ci_devices.toml read them.
LUT_DEVICES := nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt pfet_01v8_lvt nfet_g5v0d10v5 pfet_g5v0d10v5
CI_LUT_DEVICES := nfet_01v8 pfet_01v8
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
# each run is CORNER:CELLS; a recipe line `$(EACH) <command using $$c and $$cells>` runs it for each
EACH = for r in $(RUNS); do c=$${r%%:*}; cells=$${r\#*:}; 
DONE = || exit 1; done
PROFILE ?= ci
JOBS   ?=
export OMP_NUM_THREADS := 1
export PDK_ROOT ?= /opt/pdk
# the tree's own sources come first, also in a copy of the project that signoff plants a fault in
export PYTHONPATH := $(CURDIR)/src

comma := ,
.PHONY: luts char age derate paths test signoff left-out left-out-corners liberty report report-corners pending hand-ledger drive-gate hand-checks

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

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

# `bondbreak age` there exits 1 while the left-out cells' findings are not rows of signoff/pending
LEFT_OUT_BUILD := build/left_out
LEFT_OUT_CORNER := tt_025C_1v80
left-out: $(VENV)/installed
	$(BB) char --corner $(LEFT_OUT_CORNER) --cells $(CELLS),$(LEFT_OUT) --build $(LEFT_OUT_BUILD) $(if $(JOBS),--jobs $(JOBS))
	-$(BB) age --profile profiles/$(PROFILE).toml --corners $(LEFT_OUT_CORNER) --cells $(CELLS),$(LEFT_OUT) --build $(LEFT_OUT_BUILD) $(if $(JOBS),--jobs $(JOBS))
	$(BB) derate --profile profiles/$(PROFILE).toml --corners $(LEFT_OUT_CORNER) --cells $(CELLS),$(LEFT_OUT) --build $(LEFT_OUT_BUILD)
	$(BB) paths --profile profiles/$(PROFILE).toml --corners $(LEFT_OUT_CORNER) --cells $(CELLS),$(LEFT_OUT) --build $(LEFT_OUT_BUILD) $(if $(JOBS),--jobs $(JOBS))

# The corners left out: the library's cells fresh and aged at each, in build/corners/, derates and
# timed paths, then `signoff run` on signoff/corners_fresh.toml (it fails while the kit median misses
# there) and corners_aged.toml. `bondbreak age` there exits 1 while its findings are not rows of
# signoff/pending: the corners' findings are not listed, as the corners are not in the library.
CORNERS_BUILD := build/corners
left-out-corners: $(VENV)/installed
	for c in $(LEFT_OUT_CORNERS); do $(BB) char --corner $$c --cells $(LIBRARY_CELLS) --build $(CORNERS_BUILD) $(if $(JOBS),--jobs $(JOBS)) || exit 1; done
	-$(BB) age --profile profiles/$(PROFILE).toml --corners $(subst $(eval) ,$(comma),$(LEFT_OUT_CORNERS)) --cells $(LIBRARY_CELLS) --build $(CORNERS_BUILD) $(if $(JOBS),--jobs $(JOBS))
	$(BB) derate --profile profiles/$(PROFILE).toml --corners $(subst $(eval) ,$(comma),$(LEFT_OUT_CORNERS)) --cells $(LIBRARY_CELLS) --build $(CORNERS_BUILD)
	-$(BB) paths --profile profiles/$(PROFILE).toml --corners $(subst $(eval) ,$(comma),$(LEFT_OUT_CORNERS)) --cells $(LIBRARY_CELLS) --build $(CORNERS_BUILD) $(if $(JOBS),--jobs $(JOBS))
	-signoff run $(if $(JOBS),-j $(JOBS)) signoff/corners_fresh.toml
	signoff run $(if $(JOBS),-j $(JOBS)) signoff/corners_aged.toml

# Builds and own checks that signoff's [[fault]] entries of signoff/aged.toml run in a copy of the
# project: the builds remake the ledgers and aged netlists of the test profiles, the checks read them.
HAND_PROFILES := hand duty25 duty75
hand-ledger: $(VENV)/installed
	for p in $(HAND_PROFILES); do $(BB) age --profile tests/cases/profiles/$$p.toml --build build/tests \
	  --cells sky130_fd_sc_hd__inv_1 --stage ledger || exit 1; done
drive-gate: $(VENV)/installed
	$(BB) age --profile tests/cases/profiles/hand.toml --build build/tests --cells sky130_fd_sc_hd__inv_1 --stage netlists
hand-checks: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q tests/flow/test_aged_hand.py -k "source or duty"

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

luts: $(VENV)/installed
	$(BB) lut build $(LUTS) --build $(BUILD) $(if $(JOBS),--jobs $(JOBS))
	$(BB) lut check $(LUTS) --build $(BUILD) $(if $(JOBS),--jobs $(JOBS))
	signoff run $(if $(JOBS),-j $(JOBS)) $(LUT_SIGNOFF)
	$(if $(SAMPLE),,$(BB) lut report --run "make luts of $$(date -u +%Y-%m-%d) at commit $$(git rev-parse --short HEAD)")

# CharLib side by side (reports/charlib_tt_025C_1v80.md). CharLib 1.0.0 runs in its own environment
# from charlib/requirements.txt, through bondbreak.charlib.launch (its decks each run by `ngspice -b`,
# their .meas results handed back; design review D2). `bondbreak charlib config` regenerates the
# committed configuration charlib/*.yml and its wrappers. Both tools then characterise the library's
# cells at the kit's 7 x 7 points, one job each, from an empty cache, one after the other on core
# CHARLIB_CORE, each timed by /usr/bin/time (wall, user and system seconds, children included).
CHARLIB_VENV := .venv-charlib
CHARLIB_BUILD := build/charlib
CHARLIB_CORE ?= 0
CHARLIB_CORNER := tt_025C_1v80
CHARLIB_LIB := charlib_sky130_fd_sc_hd__$(CHARLIB_CORNER)
# the cells, and the explanations of the three largest differences of their run (charlib/explained.md
# is of the library's cells: a run of others, CHARLIB_CELLS=... CHARLIB_EXPLAINED=, lists the three)
CHARLIB_CELLS ?= $(LIBRARY_CELLS)
CHARLIB_EXPLAINED ?= charlib/explained.md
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
