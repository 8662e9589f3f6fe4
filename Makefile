# ------------------------------------------------------------------------------
# Makefile   build, tests and sign-off of kelforwardclock
# ------------------------------------------------------------------------------

PYTHON   ?= /usr/bin/python3
SIGNOFF  ?= signoff
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
RTL      := $(wildcard rtl/*.sv)
TB_MODEL := tb/kfc_dco_model.sv tb/kfc_div8_model.sv tb/kfc_tdc_model.sv tb/kfc_loop_harness.sv \
            tb/kfc_gain_check.sv tb/kfc_mash_check.sv tb/kfc_mean_code_check.sv \
            tb/kfc_first_order_modulator.sv tb/kfc_noise_shape_check.sv \
            tb/kfc_filter_range_check.sv tb/kfc_core_tb.sv
LOGIC_TB := build/tb/kfc_core_tb
COSIM    := build/cosim/kfc_cosim.so
LOCK_RUN := build/signoff/kelforwardclock.sim.loop/spec/loop/tt
FULL_OUT := build/lock-full

.PHONY: all deps cosim tb test unit signoff lock lock-full clean

all: deps cosim tb

# ------------------------------------------------------------------------------
# Packages
# ------------------------------------------------------------------------------

# Debian packages that the build, the benches, the plots and the tests import;
# the image provides ngspice, Verilator, Icarus and signoff.
PACKAGES := g++ python3-numpy python3-matplotlib python3-pytest
TOOLS    := ngspice verilator iverilog gcc signoff

deps:
	@missing=""; \
	for package in $(PACKAGES); do \
	    dpkg-query -W -f='$${Status}' $$package 2>/dev/null | grep -q "ok installed" || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
	    echo "== installing$$missing"; \
	    apt-get update -qq && DEBIAN_FRONTEND=noninteractive \
	        apt-get install -y -qq --no-install-recommends $$missing >/dev/null || exit 1; \
	fi
	@for tool in $(TOOLS); do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done

# ------------------------------------------------------------------------------
# Logic for d_cosim
# ------------------------------------------------------------------------------

cosim: $(COSIM)

# vlnggen names its library after the first .v file, so with only .sv sources
# it writes a hidden .so that is renamed here.
$(COSIM): $(RTL) tb/kfc_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module kfc_cosim \
	    $(addprefix ../../,$(RTL)) ../../tb/kfc_cosim.sv > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# ------------------------------------------------------------------------------
# Logic testbench on behavioural stand-ins
# ------------------------------------------------------------------------------

tb: $(LOGIC_TB)

$(LOGIC_TB): $(RTL) $(TB_MODEL)
	mkdir -p build/tb
	verilator --binary --timing -j 2 --timescale 1ps/1fs --top-module kfc_core_tb \
	    --Mdir build/tb/obj -o kfc_core_tb $(RTL) $(TB_MODEL) > build/tb/verilator.log 2>&1 \
	    || { cat build/tb/verilator.log; exit 1; }
	cp build/tb/obj/kfc_core_tb $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all unit signoff

unit: deps tb
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# The CPU table is printed whatever the verdict, and the verdict sets the exit.
signoff: all
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config; status=$$?; \
	    echo "== CPU of the bench runs of $$name"; \
	    $(PYTHON) benches/cpu_table.py build/signoff/$$name || exit 1; \
	    [ $$status -eq 0 ] || exit $$status; \
	done

# ------------------------------------------------------------------------------
# Closed loop at typical
# ------------------------------------------------------------------------------

lock: all
	KFC_LOOP_FULL=0 $(SIGNOFF) sim signoff/kelforwardclock.toml loop --corner tt
	$(PYTHON) doc/plots/plot_lock.py $(LOCK_RUN)/loop_cycles.json doc/plots/lock_tt.png

# The whole 48-cycle transistor loop at typical, in its own folder. It takes
# about an hour of CPU and is not part of CI. signoff judges the rows that its
# figures feed, and loop_full.py lists them with the rows that only the two
# runs feed (no reference move, no step twin).
lock-full: all
	rm -f $(FULL_OUT).log
	-KFC_LOOP_FULL=1 $(SIGNOFF) sim signoff/kelforwardclock.toml loop --corner tt --out $(FULL_OUT) \
	    > $(FULL_OUT).log 2>&1
	$(PYTHON) benches/loop_full.py $(FULL_OUT).log $(FULL_OUT)/spec/loop/tt/loop_cycles.json

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Reset test in Icarus
# ------------------------------------------------------------------------------

.PHONY: reset

reset:
	$(PYTHON) benches/reset.py

# ------------------------------------------------------------------------------
# Fitted block models
# ------------------------------------------------------------------------------

.PHONY: fits model-tt

# fast example fit from the known presets
fits:
	$(PYTHON) model/sketch_fits.py

# model bench at typical, with the fit file in its run folder
model-tt:
	$(SIGNOFF) sim signoff/kelforwardclock.toml model --corner tt

# ------------------------------------------------------------------------------
# Logic bench and C bring-up
# ------------------------------------------------------------------------------

.PHONY: logic bringup

# The bench makes its own Verilator builds in build/logic.
logic:
	$(PYTHON) benches/logic.py

bringup:
	$(MAKE) -C sw BUILD=$(CURDIR)/build/sw
	build/sw/kfc_bringup +fit=tests/cases/fit_tt.txt

# ------------------------------------------------------------------------------
# DCO dithered fine step and tuning plot
# ------------------------------------------------------------------------------

.PHONY: dco-dither dco-tuning

# The dithered fine step feeds no row, so it runs here and not in CI; its
# figures are recorded by hand, failures too. CORNER is tt, slow or fast.
dco-dither:
	$(PYTHON) benches/dco.py dither --corner $(or $(CORNER),tt) --wire $(or $(WIRE),1) \
	    --out build/dco-dither-$(or $(CORNER),tt)-wire$(or $(WIRE),1)

# DCO_RUNS holds the DCO bench's run folders at tt, slow and fast
dco-tuning:
	$(PYTHON) doc/plots/plot_dco_tuning.py --out doc/plots/dco_tuning.png \
	    $(if $(DCO_RUN),--run "$(DCO_RUN)") $(or $(DCO_RUNS),build/signoff)

# ------------------------------------------------------------------------------
# Duty trim on transistors
# ------------------------------------------------------------------------------

.PHONY: duty-cosim duty-dev

DUTY_COSIM := build/duty-cosim/kfc_duty_cosim.so

duty-cosim: $(DUTY_COSIM)

$(DUTY_COSIM): rtl/kfc_duty_trim.sv tb/kfc_duty_cosim.sv
	rm -rf build/duty-cosim && mkdir -p build/duty-cosim
	cd build/duty-cosim && ngspice vlnggen -- --top-module kfc_duty_cosim \
	    ../../rtl/kfc_duty_trim.sv ../../tb/kfc_duty_cosim.sv > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -f build/duty-cosim/.so || { cat build/duty-cosim/vlnggen.log; exit 1; }
	mv build/duty-cosim/.so $@

# Mismatch seeds 1 to SEEDS of the trim at one corner and one native duty of
# the phases (percent). The runs take OMP_NUM_THREADS cores; results are
# recorded by hand, failures too.
duty-dev: deps $(DUTY_COSIM)
	$(PYTHON) benches/duty_dev.py --corner $(or $(CORNER),slow) --seeds $(or $(SEEDS),8) \
	    --native $(or $(NATIVE),50)
