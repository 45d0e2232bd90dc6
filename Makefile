CORNER ?= tt
CONFIG := signoff/korbist.toml
BENCHES := channel channel_slow offset noise loop startup highpass testmode system cmrr faults
PYTHON ?= python3
COUNTER := build/rtl/korbist_counter.vvp

.PHONY: all rtl test signoff mismatch $(BENCHES)

all: rtl test

# LOGIC
rtl: $(COUNTER)

$(COUNTER): rtl/korbist_counter.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# TESTS
test: rtl
	$(PYTHON) -m pytest -q tests

# BENCHES
# One bench at one corner, for example make testmode CORNER=ss_cold
$(BENCHES): rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# SIGN-OFF
signoff: rtl
	signoff run $(CONFIG) | tee build/signoff.log
	tail -n 1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)'

# MISMATCH SWEEP
# Ten fixed-seed samples of the test mode at tt; the table is committed.
mismatch: rtl
	signoff sim $(CONFIG) testmode --corner tt --samples 10 | tee runs/testmode_mismatch.txt
