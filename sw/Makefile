# ------------------------------------------------------------------------------
# Makefile   C bring-up runner on the Verilator model
# ------------------------------------------------------------------------------

ROOT    ?= ..
BUILD   ?= $(ROOT)/build/sw
CC      := gcc
CFLAGS  := -std=c99 -O2 -Wall -Wextra -Werror

RTL     := $(wildcard $(ROOT)/rtl/*.sv)
MODELS  := $(ROOT)/model/kfc_fit.sv $(ROOT)/model/kfc_dco_model.sv $(ROOT)/model/kfc_div8_model.sv $(ROOT)/model/kfc_tdc_model.sv \
           $(ROOT)/tb/kfc_duty_model.sv $(ROOT)/tb/kfc_band_dco_model.sv $(ROOT)/tb/kfc_fitted_harness.sv
RUNNER  := $(BUILD)/kfc_bringup

.PHONY: all clean

all: $(RUNNER)

$(BUILD)/kfc_bringup.o: kfc_bringup.c kfc_bringup.h
	mkdir -p $(BUILD)
	$(CC) $(CFLAGS) -c $< -o $@

# The C object is built by gcc here and only linked by Verilator.
$(RUNNER): $(BUILD)/kfc_bringup.o kfc_bringup_main.cpp kfc_bringup_harness.sv $(RTL) $(MODELS)
	verilator --cc --exe --build --timing -j 1 --timescale 1ps/1fs \
	    --top-module kfc_bringup_harness --Mdir $(BUILD)/obj -o kfc_bringup \
	    -CFLAGS -I$(CURDIR) $(abspath $(BUILD)/kfc_bringup.o) $(CURDIR)/kfc_bringup_main.cpp \
	    $(RTL) $(MODELS) kfc_bringup_harness.sv > $(BUILD)/verilator.log 2>&1 \
	    || { tail -30 $(BUILD)/verilator.log; exit 1; }
	cp $(BUILD)/obj/kfc_bringup $@

clean:
	rm -rf $(BUILD)
