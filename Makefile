SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
RTL_BUILD := build/rtl

# signoff runs the post scripts as python3 from PATH, so its command line gets
# the environment's python3 first.
WITH_VENV := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"

.PHONY: all venv tables layout picture sizing unit signoff test demo

all: venv tables layout cosim $(RTL_BUILD)/reset_tb.vvp model build/seqbench/Vsequence_tb

# Python environment, made again whenever requirements.txt changes
venv: $(VENV)/requirements.txt

$(VENV)/requirements.txt: requirements.txt
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	cp requirements.txt $@

tables: venv
	$(PYTHON) scripts/gmid_tables.py --out build/gmid

# Drawn blocks into build/gds
layout: venv
	$(PYTHON) layout/draw.py --out build/gds

picture: layout
	$(PYTHON) scripts/plot_layout.py build/gds doc/core_layout.png

sizing: tables
	$(PYTHON) sizing/decade_steps.py
	$(PYTHON) sizing/headroom.py
	$(PYTHON) sizing/pixel.py
	$(PYTHON) sizing/cal_ota.py
	$(PYTHON) sizing/ref_mirror.py
	$(PYTHON) sizing/col_source.py
	$(PYTHON) sizing/fvf_buffer.py

unit: venv
	$(PYTHON) -m pytest -q tests

# Whole sign-off, every bench at every corner; its last line is the verdict.
signoff: all
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	$(WITH_VENV) signoff run signoff/core.toml
	$(WITH_VENV) signoff run signoff/shoal.toml

test: all unit signoff

# Whole column at typical: one row calibrates and reads back.
demo: venv layout cosim
	$(WITH_VENV) signoff sim signoff/shoal.toml column --corner tt --out build/demo
	PYTHONPATH=. $(PYTHON) scripts/plot_column.py build/demo/spec/column/tt/column_waveforms.txt doc/column_demo.png

# Sequencer
IVERILOG ?= iverilog
VVP ?= vvp

COSIM_PRESET_CYCLES ?= 64
COSIM_SETTLE_CYCLES ?= 1920
COSIM_HOLD_CYCLES ?= 2560
COSIM_READBACK_CYCLES ?= 1280
COSIM_RECOVERY_CYCLES ?= 64
COSIM_READ_FRAMES ?= 2

.PHONY: seqreset cosim

seqreset: $(RTL_BUILD)/reset_tb.vvp
	$(VVP) -n $<

$(RTL_BUILD)/reset_tb.vvp: rtl/sequencer.sv tests/seq/reset_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^ >&2

cosim: $(RTL_BUILD)/sequencer_cosim.vvp $(RTL_BUILD)/sequencer_cosim.sp

# Parameters are read again on every call, since a bench may want others.
$(RTL_BUILD)/sequencer_cosim.vvp: rtl/sequencer.sv rtl/cosim/sequencer_cosim.sv FORCE
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sequencer_cosim \
		-Psequencer_cosim.PRESET_CYCLES=$(COSIM_PRESET_CYCLES) \
		-Psequencer_cosim.SETTLE_CYCLES=$(COSIM_SETTLE_CYCLES) \
		-Psequencer_cosim.HOLD_CYCLES=$(COSIM_HOLD_CYCLES) \
		-Psequencer_cosim.READBACK_CYCLES=$(COSIM_READBACK_CYCLES) \
		-Psequencer_cosim.RECOVERY_CYCLES=$(COSIM_RECOVERY_CYCLES) \
		-Psequencer_cosim.READ_FRAMES=$(COSIM_READ_FRAMES) \
		-o $@ rtl/sequencer.sv rtl/cosim/sequencer_cosim.sv >&2

# ngspice lowercases every string of a .model line, so d_cosim can only find
# the object under a lowercase path. A checkout whose path has capitals reaches
# it through a link in /tmp, named after a hash of the checkout's path and made
# again on every call.
COSIM_OBJECT := $(CURDIR)/$(RTL_BUILD)/sequencer_cosim.vvp
COSIM_LINK := /tmp/shoal_cosim_$(shell printf '%s' '$(COSIM_OBJECT)' | sha1sum | cut -c1-16).vvp

$(RTL_BUILD)/sequencer_cosim.sp: FORCE
	@mkdir -p $(@D)
	@case '$(COSIM_OBJECT)' in \
	*[[:upper:]]*) \
		ln -sfn '$(COSIM_OBJECT)' '$(COSIM_LINK)' && [ "$$(readlink '$(COSIM_LINK)')" = '$(COSIM_OBJECT)' ] \
			|| { echo 'cosim: cannot link $(COSIM_LINK) to $(COSIM_OBJECT)' >&2; exit 1; }; \
		object='$(COSIM_LINK)';; \
	*) \
		object='$(COSIM_OBJECT)';; \
	esac; \
	echo ".model sequencer_cosim d_cosim simulation=\"ivlng\" sim_args=[\"$$object\"]" > $@

.PHONY: FORCE
FORCE:

# Datasheet curves
DATASHEET := build/datasheet
DATASHEET_CORES ?= 2

.PHONY: datasheet-plots

# signoff sim draws two mismatch samples at least, so fpn runs two and its picture shows the first.
# --samples reaches every bench of a call, so fpn runs on its own.
datasheet-plots: venv layout
	$(WITH_VENV) signoff sim signoff/shoal.toml logresp --corner tt,slow,fast,fast_low -j $(DATASHEET_CORES) --out $(DATASHEET)/logresp
	$(WITH_VENV) signoff sim signoff/shoal.toml fpn --corner tt --samples 2 -j $(DATASHEET_CORES) --out $(DATASHEET)/fpn
	$(WITH_VENV) signoff sim signoff/shoal.toml calloop step --corner tt -j $(DATASHEET_CORES) --out $(DATASHEET)/tt
	PYTHONPATH=. $(PYTHON) scripts/plot_datasheet.py $(DATASHEET) doc

# Sequencer flow
.PHONY: seqflow

# Stock OpenROAD flow on sky130hd, then the final layout timed at each corner alone
seqflow:
	@bash scripts/seqflow.sh

# Column model
VERILATOR ?= verilator
MODEL_BUILD := build/model
MODEL_SOURCES := rtl/sequencer.sv model/column_model.sv model/column_tb.sv

.PHONY: model

model: $(MODEL_BUILD)/column/Vcolumn

# Built once in `make all`, before signoff runs the model bench at three corners at once.
$(MODEL_BUILD)/column/Vcolumn: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	$(VERILATOR) --binary --timing -Wno-fatal --top-module column_tb -o Vcolumn \
		-Mdir $(MODEL_BUILD)/column $(MODEL_SOURCES) >&2

# Sequencer bench
SEQBENCH_BUILD := build/seqbench
SEQBENCH_SOURCES := rtl/sequencer.sv model/column_model.sv tests/seq/sequence_tb.sv tests/seq/quiet_finish.cpp
# The column model's parameters as the model bench fits them at tt, copied from its parameters.args
SEQBENCH_ARGS := tests/cases/model_typical.args

.PHONY: seqbench

seqbench: $(SEQBENCH_BUILD)/Vsequence_tb $(SEQBENCH_ARGS)
	$(SEQBENCH_BUILD)/Vsequence_tb +verilator+quiet $$(cat $(SEQBENCH_ARGS))

# Every build compiles in an object folder of its own and renames the finished binary into place,
# so two builds at once share no file and a running binary is never written over.
$(SEQBENCH_BUILD)/Vsequence_tb: $(SEQBENCH_SOURCES)
	@mkdir -p $(@D)
	@objects=$$(mktemp -d $(@D)/objects.XXXXXX) || exit 1; \
	if $(VERILATOR) --binary --timing --build-jobs 2 -Wno-fatal -CFLAGS -DVL_USER_FINISH \
		--top-module sequence_tb -o Vsequence_tb -Mdir $$objects $(SEQBENCH_SOURCES) >&2; \
	then mv $$objects/Vsequence_tb $@; status=$$?; else status=1; fi; \
	rm -rf $$objects; exit $$status

# Model sweeps too long for the sign-off, written to doc/model_sweeps.md
.PHONY: model-sweeps

model-sweeps: venv layout model
	$(WITH_VENV) $(PYTHON) scripts/model_sweeps.py --out build/model_sweeps --doc doc/model_sweeps.md

# Short benches at the crossings of the supply, temperature and passive ranges, into doc/crossings.md
.PHONY: crossings

crossings: venv layout
	$(WITH_VENV) $(PYTHON) scripts/crossings.py
