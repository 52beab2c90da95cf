# TRIM LOGIC CO-SIMULATION IMAGE

LOGIC_COSIM := build/logic/trim_sar_cosim.vvp

$(LOGIC_COSIM): logic/trim_sar_cosim.sv logic/trim_sar.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s trim_sar_cosim -o $@ $^

.PHONY: logic-cosim
logic-cosim: $(LOGIC_COSIM)

# TRIM LOGIC TESTBENCHES
# The trim_rtl bench builds both again in its own run folder.

LOGIC_RESET := build/logic/trim_sar_reset_tb.vvp
LOGIC_BENCH := build/logic/verilator/trim_sar_model_tb

$(LOGIC_RESET): logic/trim_sar.sv logic/tb/trim_sar_reset_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s trim_sar_reset_tb -o $@ $^

$(LOGIC_BENCH): logic/trim_sar.sv model/ldo_model.sv logic/tb/trim_sar_model_tb.sv
	verilator --binary --timing --no-sched-zero-delay -j 2 -CFLAGS -O2 \
	  --top-module trim_sar_model_tb -Mdir $(dir $@) -o $(notdir $@) $^

.PHONY: logic-reset logic-bench
logic-reset: $(LOGIC_RESET)
	vvp -n $<

logic-bench: $(LOGIC_BENCH)
	$<
