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
	@status=0; for config in $(CONFIGS); do \
	    PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# SYNTHESIS CHECK
synth: | $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/synth.log -p 'read_slang $(RTL); synth -top kt_digital; check -assert; select -assert-none t:$$_DLATCH*; stat'

# ONE CONVERSION AT TT AND 25 C
conversion: rtl $(PYTHON)
	$(PYTHON) benches/conversion.py --out $(BUILD)/conversion

# DESIGN TABLES
tables: $(PYTHON)
	$(PYTHON) tools/gmid.py --out $(BUILD)/tables
	$(PYTHON) tools/delay.py --out $(BUILD)/delay
	for corner in tt slow fast; do $(PYTHON) tools/bias_sweep.py --corner $$corner; done
