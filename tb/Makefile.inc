BUILD ?= build
RTL_SOURCES := $(sort $(wildcard rtl/*.sv))
RTL_BENCHES := $(basename $(notdir $(wildcard tb/tb_*.sv)))
COSIM_WRAPPER := benches/cosim/loop_cosim.sv
IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale -Itb

# Fixed at compile time. FRACTION is signed, alpha = FRACTION / 65536.
COSIM_N_INT ?= 16
COSIM_FRACTION ?= 0
COSIM_CANCEL_EN ?= 1

.PHONY: rtl-test cosim

# RTL TESTBENCHES
# A bench passes only if vvp exits cleanly and its result line shows at least
# one pass and no failure, so a bench that dies early fails too.
rtl-test: $(RTL_BENCHES:%=$(BUILD)/tb/%.vvp)
	@failures=0; \
	for bench in $(RTL_BENCHES); do \
	  if vvp -n $(BUILD)/tb/$$bench.vvp > $(BUILD)/tb/$$bench.log 2>&1; then status=0; else status=1; fi; \
	  result=$$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' $(BUILD)/tb/$$bench.log | tail -n 1); \
	  echo "$$bench: $${result:-no result line}"; \
	  if [ $$status -ne 0 ] || ! echo "$$result" | grep -qE '^[1-9][0-9]* passed, 0 failed$$'; then \
	    failures=$$((failures + 1)); \
	  fi; \
	done; \
	echo "rtl-test: $$failures bench(es) failed"; \
	test $$failures -eq 0

$(BUILD)/tb/%.vvp: tb/%.sv $(wildcard tb/*.svh) $(RTL_SOURCES) $(COSIM_WRAPPER)
	@mkdir -p $(BUILD)/tb
	iverilog $(IVERILOG_FLAGS) -o $@ -s $* $(RTL_SOURCES) $(COSIM_WRAPPER) $<

# COSIMULATION IMAGE
# d_cosim loads the vvp file by the name given in sim_args, so copy or link
# $(BUILD)/cosim/loop_cosim into the ngspice run folder.
cosim: $(BUILD)/cosim/loop_cosim

$(BUILD)/cosim/loop_cosim: $(RTL_SOURCES) $(COSIM_WRAPPER) FORCE_COSIM
	@mkdir -p $(BUILD)/cosim
	iverilog $(IVERILOG_FLAGS) -o $@ -s loop_cosim \
	  -Ploop_cosim.N_INT=$(COSIM_N_INT) -Ploop_cosim.FRACTION=$(COSIM_FRACTION) \
	  -Ploop_cosim.CANCEL_EN=$(COSIM_CANCEL_EN) $(RTL_SOURCES) $(COSIM_WRAPPER)

.PHONY: FORCE_COSIM
FORCE_COSIM:
