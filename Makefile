BUILD := build
RTL_BUILD := $(BUILD)/rtl
RTL := rtl/kt_digital.sv
COSIM := rtl/kt_cosim.sv
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python

IVERILOG := iverilog
YOSYS := yosys
SIGNOFF := signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LEAD_CONFIG := signoff/kaytherm.toml
SIGNOFF_LOGS := build/signoff-logs

.PHONY: all rtl gds test test-own test-rtl signoff synth conversion flash tables

all: rtl

# PYTHON ENVIRONMENT
$(PYTHON): requirements.txt
	tools/install.sh
	touch $@

# LOGIC FOR D_COSIM
rtl: $(RTL_BUILD)/kt_cosim.vvp $(RTL_BUILD)/kt_cosim_model.sp

$(RTL_BUILD)/kt_cosim.vvp: $(COSIM) $(RTL) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s kt_cosim -o $@ $(COSIM) $(RTL)

# ngspice lowers the case of sim_args, which breaks any absolute path with a capital
# in it, and resolves the path from the run's own folder. The card therefore names a
# lower-case relative path, and each whole-circuit run gets a copy of the logic there.
$(RTL_BUILD)/kt_cosim_model.sp: Makefile | $(RTL_BUILD)
	printf '%s\n' '.model kt_cosim_vvp d_cosim(simulation="ivlng" sim_args=["$(RTL_BUILD)/kt_cosim.vvp"] delay=100p)' > $@

$(RTL_BUILD):
	mkdir -p $@

# LAYOUT
# Always redrawn, so that a fault patched into the script reaches the GDS.
gds: | $(PYTHON)
	mkdir -p $(BUILD)/gds
	$(PYTHON) tools/layout_int1.py --cell kt_ota1 --out $(BUILD)/gds/kt_ota1.gds
	$(PYTHON) tools/layout_int1.py --cell kt_sc1 --out $(BUILD)/gds/kt_sc1.gds

# TESTS AND SIGN-OFF
test: test-own signoff

test-own: rtl $(PYTHON)
	$(PYTHON) -m pytest tests -q

test-rtl: test-own

signoff: rtl gds $(PYTHON)
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@mkdir -p $(SIGNOFF_LOGS)
	@# Every configuration starts at once. kaytherm's whole-circuit runs are the longest
	@# chain, so the others run at low priority on the cores that its last runs leave idle.
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); rm -f $(SIGNOFF_LOGS)/$$name.rc; \
	    if [ "$$config" = "$(LEAD_CONFIG)" ]; then level=0; else level=10; fi; \
	    echo "signoff run $$config (nice $$level), log in $(SIGNOFF_LOGS)/$$name.log"; \
	    ( PATH="$(CURDIR)/$(VENV)/bin:$$PATH" nice -n $$level $(SIGNOFF) run $$config \
	        > $(SIGNOFF_LOGS)/$$name.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/$$name.rc ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); cat $(SIGNOFF_LOGS)/$$name.log; \
	    test "$$(cat $(SIGNOFF_LOGS)/$$name.rc 2>/dev/null)" = 0 || { echo "signoff run $$config failed"; status=1; }; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# SYNTHESIS CHECK
synth: | $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/synth.log -p 'read_slang $(RTL); synth -top kt_digital; check -assert; select -assert-none t:$$_DLATCH*; stat'

# ONE CONVERSION AT TT AND 25 C
conversion: rtl $(PYTHON)
	$(PYTHON) benches/conversion.py --out $(BUILD)/conversion

# THE FLASH AT TT AND 25 C, NOMINAL DEVICES
flash: $(PYTHON)
	$(PYTHON) benches/flash.py --out $(BUILD)/flash

# DESIGN TABLES
tables: $(PYTHON)
	$(PYTHON) tools/gmid.py --out $(BUILD)/tables
	$(PYTHON) tools/delay.py --out $(BUILD)/delay
	for corner in tt slow fast; do $(PYTHON) tools/bias_sweep.py --corner $$corner; done
