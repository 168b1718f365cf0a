# ============================================================================
#  Makefile    build, tests and sign-off of the receiver channel
# ============================================================================

BUILD      := build
COSIM_LIB  := $(BUILD)/cal_ctrl_cosim.so
RTL        := rtl/cal_ctrl_cosim.sv rtl/cal_ctrl.sv

.PHONY: all cosim test signoff check clean

all: cosim

cosim: $(COSIM_LIB)

test:
	python3 -m pytest -q tests

# every configuration in signoff/, the included limits files aside
signoff: cosim
	status=0; \
	for config in signoff/*.toml; do \
	    case "$$config" in *.limits.toml) continue ;; esac; \
	    signoff run "$$config" || status=1; \
	done; \
	echo; echo "Pending (signoff/pending):"; cat signoff/pending; \
	exit $$status

check: cosim test signoff

# vlnggen names its library after the first source ending in .v, so the
# wrapper is linked in under that extension. Verilator still parses it as
# SystemVerilog.
$(COSIM_LIB): $(RTL)
	rm -rf $(COSIM_LIB) $(BUILD)/cal_ctrl_cosim_obj_dir
	mkdir -p $(BUILD)
	ln -sf ../rtl/cal_ctrl_cosim.sv $(BUILD)/cal_ctrl_cosim.v
	cd $(BUILD) && ngspice vlnggen -- --top-module cal_ctrl_cosim \
		cal_ctrl_cosim.v ../rtl/cal_ctrl.sv
	test -f $@

clean:
	rm -rf $(BUILD)
