CORNER ?= tt
CONFIG := signoff/korbist.toml
BENCHES := channel channel_slow offset noise tg dmdrop loop startup highpass testmode system cmrr faults
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
COUNTER := build/rtl/korbist_counter.vvp

.PHONY: all rtl venv test signoff mismatch noise_sweep crossings hold_window layout extracted rules picture $(BENCHES)

all: rtl test

# LOGIC
rtl: $(COUNTER)

$(COUNTER): rtl/korbist_counter.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# LAYOUT
# The drawn core cells, from the Magic script; KLayout then adds the resistor implant layers.
KIT_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR := build/layout
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
DRAWN := korbist_chopper_in korbist_chopper_out

# Magic loads a stale .mag of the same name in place of a new cell, so the folder starts empty, and it
# exits 0 after a Tcl error, so its log is read.
layout:
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(KIT_MAGICRC) layout/korbist_core.tcl > $(LAYOUT_DIR)/magic.log 2>&1
	! grep -B2 '^Error' $(LAYOUT_DIR)/magic.log
	$(PYTHON_KLAYOUT) layout/finish.py $(DRAWN:%=$(LAYOUT_DIR)/%.gds)

# Magic's netlists of the drawn cells, each with its parallel fingers merged into one device; the models
# configuration simulates these. The core's configuration extracts them, because the models
# configuration names the merged files as its own and can't extract while they are missing.
MERGED_DIR := build/merged
extracted: layout
	signoff extract signoff/korbist_core.toml $(DRAWN)
	mkdir -p $(MERGED_DIR)
	for cell in $(DRAWN); do python3 layout/merge_fingers.py build/extracted/$$cell.spice $(MERGED_DIR)/$$cell.spice; done

# The committed picture of the drawn cells
picture: layout
	$(PYTHON_KLAYOUT) layout/picture.py doc/korbist_core_layout.png $(DRAWN:%=$(LAYOUT_DIR)/%.gds)

# LU.b and the wide-metal spacing, which the kit's deck leaves out of its run here
rules: layout
	$(PYTHON_KLAYOUT) layout/rules.py $(DRAWN:%=$(LAYOUT_DIR)/%.gds)

# PYTHON
# A venv of its own with the packages of requirements.txt, made on first use. The stamp file stands for
# the installed packages: the venv's python is a symlink, and touching it would touch the interpreter.
VENV_STAMP := $(VENV)/installed.stamp
venv: $(VENV_STAMP)

$(VENV_STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

# TESTS
test: rtl $(VENV_STAMP)
	$(PYTHON) -m pytest -q tests

# BENCHES
# One bench at one corner, for example make testmode CORNER=ss_cold
$(BENCHES): rtl extracted
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# SIGN-OFF
# Every configuration in signoff/, one after the other; the locked limits files are only included.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl extracted
	mkdir -p build
	[ -n "$(CONFIGS)" ] || { echo "no configuration in signoff/" >&2; exit 1; }
	status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config | tee build/signoff-$$name.log; \
	    tail -n 1 build/signoff-$$name.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	exit $$status

# MISMATCH SWEEP
# Ten fixed-seed samples of the test mode at tt and 1.2 V; the table is committed.
mismatch: rtl extracted
	mkdir -p runs
	echo "# Written by make mismatch (signoff sim, testmode bench, tt, 1.2 V, 10 fixed-seed samples)." > runs/testmode_mismatch.txt
	signoff sim $(CONFIG) testmode --corner tt --at vdd=1.2 --samples 10 | tee -a runs/testmode_mismatch.txt

# NOISE SWEEP
# Input-pair gate area against noise at ss_cold, tt and ff_hot; writes runs/noise_sweep.txt and
# doc/noise_area.png.
noise_sweep: $(VENV_STAMP) extracted
	$(PYTHON) benches/noise_sweep.py

# CROSSED CORNERS
# Each block's shortest bench once at the crossed corners of crossings/korbist_crossings.toml (MOS at one
# end, passives at the other), outside CI: bias (startup), OTA (loop), input TGs (tg), capacitor network
# and OTA (noise, highpass), the whole channel with clock generator and output chopper (channel), and
# the limiter (testmode). Without mismatch: the dmdrop bench, which exists for its mismatch run, is not
# among them. Writes runs/crossings.txt, where a bench that fails shows as a row not met or not
# measured, and exits non-zero when any does.
CROSSED := ss_cold_hi,ff_hot_lo,ff_cold
CROSS_BENCHES := startup loop tg noise highpass channel testmode
crossings: rtl extracted
	mkdir -p runs build/crossings
	echo "# Written by make crossings (signoff sim of crossings/korbist_crossings.toml at $(CROSSED))." > runs/crossings.txt
	status=0; \
	for bench in $(CROSS_BENCHES); do \
	    signoff sim crossings/korbist_crossings.toml $$bench --corner $(CROSSED) --samples 0 \
	        --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 || status=1; \
	    cat build/crossings/$$bench.log >> runs/crossings.txt; \
	done; \
	exit $$status

# HELD TEST-MODE WINDOW
# One test-mode window held 2 ms after its mode edge at ff_hot (about an hour on one core), outside CI;
# writes runs/hold_window.txt.
hold_window: rtl extracted
	mkdir -p runs
	echo "# Written by make hold_window (signoff sim of longruns/korbist_long.toml, hold_window bench at ff_hot)." > runs/hold_window.txt
	mkdir -p build
	status=0; \
	signoff sim longruns/korbist_long.toml hold_window --corner ff_hot -j 1 --out build/hold_window \
	    > build/hold_window.log 2>&1 || status=1; \
	cat build/hold_window.log >> runs/hold_window.txt; \
	exit $$status
