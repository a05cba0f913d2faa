# shortreach_pam4_rx: the project's commands. `make help` lists them.
SHELL := /bin/bash
PY := .venv/bin/python
CONFIG := signoff/shortreach_pam4_rx.toml
CORNER ?= tt
# The one core budget (benches/cores.py): the cores of this machine that make may run on (nproc
# follows taskset), or CORES=N. signoff runs twice as many benches at once as there are cores:
# they wait for cores of the budget before every simulator they start (lock files in
# build/cores/ci), so the simulators at once never exceed CORES, and a bench that waits leaves its
# core to another.
CORES ?= $(shell nproc)
JOBS ?= $(shell echo $$(( 2 * $(CORES) )))

.PHONY: help setup tables benches lane model train flow_sta logic logic_decode lint synth flow channel signoff test plots results wires margin clean

help:
	@echo "make setup      install what the project uses (Debian packages, Python venv in .venv, the project editable in it)"
	@echo "make lane       the main job: the blocks measured, the logic trained on the model, then the whole"
	@echo "                transistor lane from the logic's codes, at CORNER (default tt) under signoff"
	@echo "make model      bench model at CORNER: the blocks measured, the model, the logic trained on it"
	@echo "make train      bench train at CORNER: the blocks the training reads, the logic trained once on the model"
	@echo "make logic      the logic's bench (cocotb on Verilator, its four-state cases on Icarus; rx_logic closed around the model's plant)"
	@echo "make logic_decode  bench logic_decode: the logic's bench on its cases deser_decode and train_whole"
	@echo "make lint       Verilator --lint-only -Wall on rtl/"
	@echo "make synth      Yosys (read_slang) synthesis of rx_logic: no latch, no multiple driver"
	@echo "make flow_sta   bench flow_sta: rx_logic synthesised and timed with OpenSTA at both library corners"
	@echo "make flow       rx_logic through the stock OpenROAD flow (flow/, asap7, slow and fast corners) in build/flow"
	@echo "make channel    the bench channel at tt under signoff"
	@echo "make signoff    the whole sign-off run (every bench, every corner), as CI runs it"
	@echo "make tables     regenerate the gm/ID and delay tables in design/tables"
	@echo "make benches    the block characterisation scripts (benches/blocks) at CORNER"
	@echo "make test       the project's own tests (pytest)"
	@echo "make plots      the PNG plots in docs/plots from the last runs"
	@echo "make results    the results tables of README and datasheet from the last signoff run"
	@echo "make wires      docs/wires-doubled.md (every wire load doubled) from the last signoff run"
	@echo "make margin     docs/margin-scan.md and its plot: the self-test margin scan against the budget (last signoff run)"

# Debian packages (ngspice, ASAP7 and signoff come with the machine) and the pinned venv, with the
# project's packages (pyproject.toml: benches, benches.blocks, benches.parts, model, tb, design,
# docs) installed editable in it, so that every script and test imports them by package name.
setup: .venv/.done
.venv/.done: requirements.txt pyproject.toml
	@command -v ngspice >/dev/null || { echo "setup: ngspice is not on PATH; this machine lacks the kit's simulator"; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: signoff is not on PATH; it is the project's sign-off tool"; exit 1; }
	@test -d "$${PDK_ROOT:-/opt/pdk}/asap7/models" || { echo "setup: no ASAP7 models under $${PDK_ROOT:-/opt/pdk}"; exit 1; }
	@missing=""; for p in python3-venv rsync make; do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; fi
	rm -rf .venv
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	.venv/bin/pip install -q --disable-pip-version-check --no-build-isolation --no-deps -e .
	touch $@

tables: setup
	$(PY) design/sweep_gmid.py
	$(PY) design/sweep_delay.py

benches: setup
	@for f in benches/blocks/*.py; do echo "== $$f --corner $(CORNER)"; $(PY) $$f --corner $(CORNER) || exit 1; done

lane: setup
	signoff sim $(CONFIG) lane --corner $(CORNER)

model: setup
	signoff sim $(CONFIG) model --corner $(CORNER)

train: setup
	signoff sim $(CONFIG) train --corner $(CORNER)

logic: setup
	signoff sim $(CONFIG) logic --corner tt

logic_decode: setup
	signoff sim $(CONFIG) logic_decode --corner tt

lint:
	verilator --lint-only -Wall -Irtl rtl/*.sv --top-module rx_logic

synth:
	yosys -q -s tb/synth_check.ys

flow:
	$(MAKE) -C flow

flow_sta: setup
	signoff sim $(CONFIG) flow_sta --corner tt

channel: setup
	signoff sim $(CONFIG) channel --corner tt

signoff: setup
	@mkdir -p build
	@printf 'date=%s\ncommit=%s\ndirty=%s\n' "$$(date -u +%Y-%m-%dT%H:%MZ)" "$$(git rev-parse --short HEAD)" \
	  "$$(git diff --quiet HEAD && echo 0 || echo 1)" > build/signoff-stamp.txt
	rm -rf build/cores/ci
	SRX_CORES=$(CORES) SRX_CORE_DIR=$(abspath build/cores/ci) signoff run $(CONFIG) -j $(JOBS)

test: setup
	$(PY) -m pytest -q tests

plots: setup
	$(PY) docs/plot_channel.py
	$(PY) docs/plot_lane.py
	$(PY) docs/plot_model.py
	$(PY) docs/plot_blocks.py
	$(PY) docs/plot_margin.py
	$(PY) docs/plot_flow.py

results: setup
	$(PY) docs/make_results.py

wires: setup
	$(PY) docs/make_wires.py

margin: setup
	$(PY) docs/make_margin.py
	$(PY) docs/plot_margin.py

clean:
	rm -rf build
