# bondbreak: thin targets over the `bondbreak` command and the machine's `signoff`.
#   make char     characterise the default sample (inv_1, inv_8 at tt_025C_1v80) -> build/lib/fresh/
#   make test     unit and flow tests
#   make signoff  characterise, then `signoff run signoff/fresh.toml` (only SIGNOFF PASS is signed off)
#   make liberty  refresh the committed Liberty sample from the built one
#   make report   reports/fresh_<corner>.md from the last signoff run
#   make pending  print signoff/pending; fails if an accuracy gate stands on it

PYTHON ?= python3
VENV   := .venv
BB     := $(VENV)/bin/bondbreak
CORNER ?= tt_025C_1v80
CELLS  ?= sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__inv_8
JOBS   ?=
export OMP_NUM_THREADS := 1
export PDK_ROOT ?= /opt/pdk

.PHONY: char test signoff liberty report pending

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

char: $(VENV)/installed
	$(BB) char --corner $(CORNER) --cells $(CELLS) $(if $(JOBS),--jobs $(JOBS))

test: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q

signoff: char
	signoff run signoff/fresh.toml

liberty: char
	cp build/lib/fresh/$(CORNER).lib liberty/bondbreak_sky130_fd_sc_hd__$(CORNER).lib

RUN ?= make signoff on $(shell date -u +%Y-%m-%d)
report: $(VENV)/installed
	$(BB) report --corner $(CORNER) --run "$(RUN)"

pending: $(VENV)/installed
	$(BB) pending
