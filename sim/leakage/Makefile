SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
ROOT := $(abspath ../..)
OUT ?= $(ROOT)/build/leakage
NETLISTS := $(ROOT)/build/dubhe_bitcell.spice $(ROOT)/build/dubhe_power_switch.spice

.PHONY: all sweep cell-lengths clamp-width switch settle read-bump hold-corners

all: sweep cell-lengths clamp-width switch settle read-bump

$(OUT):
	mkdir -p $@

$(NETLISTS):
	$(MAKE) -C $(ROOT) $@

sweep: | $(OUT)
	$(PYTHON) sweep_off_current.py --corner ff --corner tt --out $(OUT) | tee $(OUT)/off_current.md

cell-lengths: | $(OUT)
	$(PYTHON) cell_lengths.py --out $(OUT) | tee $(OUT)/cell_lengths.md

clamp-width: $(NETLISTS) | $(OUT)
	$(PYTHON) clamp_width.py --out $(OUT) | tee $(OUT)/clamp_width.md

switch: $(NETLISTS) | $(OUT)
	$(PYTHON) switch_devices.py --out $(OUT) | tee $(OUT)/switch_devices.md

settle: $(NETLISTS) | $(OUT)
	$(PYTHON) settle_sleep.py --out $(OUT) | tee $(OUT)/settle.md

read-bump: $(NETLISTS) | $(OUT)
	$(PYTHON) read_bump.py --corner ff --corner tt --corner ss --out $(OUT) | tee $(OUT)/read_bump.md
	$(PYTHON) read_bump.py --corner ff --footer 13 --footer 40 --footer 80 --out $(OUT) | tee -a $(OUT)/read_bump.md

# the hold row's bench at the skewed corners, which sign-off does not run
hold-corners: $(NETLISTS)
	cd $(ROOT) && signoff sim signoff/dubhe.toml hold_sleep --corner sf,fs,tt --samples 2 -j 2 --out $(OUT)/hold_corners
