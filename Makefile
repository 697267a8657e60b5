# Klastep: build, demo, tests and sign-off.
#   make demo                  one conversion on the transistor channel at tt, printing the code
#   make codes X="0.1 -0.3"    codes of a few inputs (Vref units) on the real-number model, in seconds
#   make test                  what CI runs: build, signoff run on each configuration, pytest, pending
#   make sim BENCH=x CORNER=tt one bench at one corner while designing
#   make residue-sweep         the residue path over 10 seeds at every corner (too long for CI)
#   make crossings             each block's shortest bench at the crossing corners (doc/records/)
#   make model                 the real-number model with the logic: Verilator binary, Icarus check
#   make flow                  klastep_ctrl through the stock OpenROAD flow, slack and power (build/flow/)
SHELL   := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH   ?= ota_dc
CORNER  ?= tt
VIN     ?= 0.25

RTL      := $(wildcard rtl/*.sv)
COSIM    := build/cosim/klastep_cosim build/cosim/klastep_cosim_counts

.PHONY: all deps rtl model layout demo codes test signoff pytest pending sim residue-sweep crossings flow clean

all: rtl model

# what a fresh machine lacks of the project's own needs: Icarus from Debian, numpy and pytest from
# PyPI (the EDA tools, the kit and signoff are the machine's; .ci/run checks them)
deps:
	@command -v iverilog >/dev/null || { apt-get update -q && apt-get install -y -q iverilog; }
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy

rtl: $(COSIM)

# d_cosim loads these compiled Icarus images (simulation="ivlng")
build/cosim/klastep_cosim: $(RTL) tb/klastep_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL) tb/klastep_cosim.sv

build/cosim/klastep_cosim_counts: $(RTL) tb/klastep_cosim_counts.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL) tb/klastep_cosim_counts.sv

# the real-number model around the logic (model/run.py runs the Verilator binary; the Icarus image
# is the compile check the logic bench relies on); built aside and renamed into place under a lock,
# so that two makes at once or a run of the old binary never meet a half-written file
MODEL_SRC := $(RTL) model/klastep_model.sv model/klastep_sys.sv model/tb_model.sv
VFLAGS    := --binary --timing -O3 -CFLAGS -O2 --build-jobs 2 -Wno-WIDTHEXPAND --top-module tb_model
model: build/model/klastep_model build/model/tb_model.vvp

build/model/klastep_model: $(MODEL_SRC)
	@mkdir -p $(@D)
	flock $(@D)/.verilator.lock sh -c 'verilator $(VFLAGS) -Mdir $(@D)/obj -o klastep_model \
	  $(MODEL_SRC) >$(@D)/verilator.log 2>&1 || { cat $(@D)/verilator.log; exit 1; }; \
	  cp $(@D)/obj/klastep_model $@.tmp && mv -f $@.tmp $@'

build/model/tb_model.vvp: $(MODEL_SRC)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@.tmp $(MODEL_SRC) && mv -f $@.tmp $@

# the drawn OTA and CMFB: Magic from the kit's generators, then the EXTBlock that Magic's GDS
# lacks; the channel simulates their extraction with parallel fingers merged (layout/merge.py)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl
	for c in ota cmfb; do klayout -zz -r layout/extblock.py -rd gds=build/layout/$$c.gds; done
	signoff extract signoff/ota.toml ota cmfb
	$(PYTHON) layout/merge.py ota cmfb

demo: deps rtl model
	$(PYTHON) benches/channel.py --demo $(VIN)

X ?= -0.5 0 0.25 0.5
codes: deps model
	$(PYTHON) model/codes.py $(X)

test: deps rtl signoff pytest pending

# the logic's flow (about 9 minutes on two threads) runs beside the first configuration's
# benches; its bench and the channel's power wait for it through the flow's lock
signoff: rtl model layout
	@mkdir -p build; ($(MAKE) --no-print-directory flow > build/flow.log 2>&1 &)
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  start=$$(date +%s); \
	  signoff run $$c | tee build/signoff-$$(basename $$c .toml).log; \
	  echo "== $$c took $$(( $$(date +%s) - start )) s"; \
	done

pytest: rtl model
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending (what is not met yet)"; cat signoff/pending

sim: rtl layout
	signoff sim signoff/klastep.toml $(BENCH) --corner $(CORNER)

residue-sweep: rtl layout
	$(PYTHON) benches/sweep.py residue

crossings: rtl layout
	$(PYTHON) benches/sweep.py crossings

# the logic's flow reruns when the RTL, the flow's files or the bench that gives its activity
# change; a second caller waits on the lock and then finds the result up to date
FLOW_IN := $(RTL) $(wildcard flow/*) $(wildcard model/*.sv) $(wildcard tb/*.sv) \
           benches/logic.py klastep/ideal.py
flow:
	@mkdir -p build
	flock build/flow.lock $(MAKE) --no-print-directory build/flow/power.txt

build/flow/power.txt: $(FLOW_IN)
	bash flow/flow.sh

clean:
	rm -rf build
