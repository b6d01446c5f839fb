# Controller RTL, its d_cosim tops and their tests (included by the top Makefile)

RTL_BUILD    := build/rtl
RTL_IVERILOG := iverilog -g2012 -Wall -I tests/rtl
RTL_CTRL     := rtl/sram_ctrl.sv
RTL_COSIM    := rtl/sram_ctrl_cosim.sv $(RTL_CTRL)
RTL_DRV      := benches/drv/drv_cosim.sv
RTL_BENCH    := benches/drv/bench_cosim.sv $(RTL_DRV) $(RTL_COSIM)
RTL_CORE     := tests/rtl/core_model.sv

# The real-number model of the core that the logic bench runs around: the one place that names
# its source, its module and its parameter file
LOGIC_MODEL        := model/sram_model.sv
LOGIC_MODEL_MODULE := sram_model
LOGIC_MODEL_ARGS   := +params=model/params_tt.txt

.PHONY: rtl logic-bench test-rtl test-rtl-sim test-rtl-drv test-rtl-cosim test-rtl-synth

rtl: $(RTL_BUILD)/sram_ctrl_cosim.vvp $(RTL_BUILD)/drv_cosim.vvp $(RTL_BUILD)/bench_cosim.vvp

$(RTL_BUILD):
	mkdir -p $@

$(RTL_BUILD)/sram_ctrl_cosim.vvp: $(RTL_COSIM) | $(RTL_BUILD)
	$(RTL_IVERILOG) -s sram_ctrl_cosim -o $@ $^

$(RTL_BUILD)/drv_cosim.vvp: $(RTL_DRV) | $(RTL_BUILD)
	$(RTL_IVERILOG) -s drv_cosim -o $@ $^

# the ngspice benches' top runs on 100 ns ticks (see the `timescale notes in its sources)
$(RTL_BUILD)/bench_cosim.vvp: $(RTL_BENCH) | $(RTL_BUILD)
	$(RTL_IVERILOG) -DCOSIM_COARSE -s bench_cosim -o $@ $^

$(RTL_BUILD)/tb_sram_ctrl.vvp: tests/rtl/tb_sram_ctrl.sv $(RTL_CORE) $(RTL_CTRL) | $(RTL_BUILD)
	$(RTL_IVERILOG) -s tb_sram_ctrl -o $@ $^

$(RTL_BUILD)/tb_reset.vvp: tests/rtl/tb_reset.sv $(RTL_CTRL) | $(RTL_BUILD)
	$(RTL_IVERILOG) -s tb_reset -o $@ $^

$(RTL_BUILD)/tb_drv.vvp: tests/rtl/tb_drv.sv $(RTL_DRV) $(RTL_CORE) $(RTL_CTRL) | $(RTL_BUILD)
	$(RTL_IVERILOG) -s tb_drv -o $@ $^

# The reset test sets every register that Yosys finds in the controller
RTL_REGS_CHECK = yosys -q -p 'read_slang $(RTL_CTRL); proc; \
    tee -q -o $(1)/registers.txt select -list t:*dff* %x:+[Q] t:*dff* %d' && \
  sed 's|.*/||' $(1)/registers.txt | sort > $(1)/registers_rtl.txt && \
  sed -n '/task automatic set_registers/,/endtask/p' tests/rtl/tb_reset.sv | \
    grep -o 'dut\.[a-z_]*' | sed 's/dut\.//' | sort > $(1)/registers_reset.txt && \
  diff $(1)/registers_rtl.txt $(1)/registers_reset.txt >&2

# signoff's logic bench (bench logic): the controller around the model (failures), then the reset
# test (reset_unknown). Built afresh on every run, in SIGNOFF_DIR under signoff, so that a fault
# planted in a copy is never hidden by an older build. The recipe fails unless each bench ran to
# its end and printed its figure once; failed checks (exit 1) are carried by the figure.
LOGIC_DIR ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(RTL_BUILD)/logic)
LOGIC_RUN = vvp -n $(1) > $(2); status=$$?; cat $(2); \
  test $$status -le 1 && test "$$(grep -cE '^$(3) = [0-9]+$$' $(2))" = 1

logic-bench:
	mkdir -p $(LOGIC_DIR)
	$(RTL_IVERILOG) -DLOGIC_CORE=$(LOGIC_MODEL_MODULE) -s tb_logic -o $(LOGIC_DIR)/tb_logic.vvp \
	  tests/rtl/tb_logic.sv $(RTL_CTRL) $(LOGIC_MODEL)
	$(RTL_IVERILOG) -s tb_reset -o $(LOGIC_DIR)/tb_reset.vvp tests/rtl/tb_reset.sv $(RTL_CTRL)
	$(call RTL_REGS_CHECK,$(LOGIC_DIR))
	$(call LOGIC_RUN,$(LOGIC_DIR)/tb_logic.vvp $(LOGIC_MODEL_ARGS),$(LOGIC_DIR)/tb_logic.log,failures)
	$(call LOGIC_RUN,$(LOGIC_DIR)/tb_reset.vvp,$(LOGIC_DIR)/tb_reset.log,reset_unknown)

test-rtl: test-rtl-sim test-rtl-drv test-rtl-cosim test-rtl-synth

# Self-checking bench against the behavioural core, and the reset test
test-rtl-sim: $(RTL_BUILD)/tb_sram_ctrl.vvp $(RTL_BUILD)/tb_reset.vvp
	$(call RTL_REGS_CHECK,$(RTL_BUILD))
	vvp -n $(RTL_BUILD)/tb_sram_ctrl.vvp > $(RTL_BUILD)/tb_sram_ctrl.log; \
	  status=$$?; tail -n 3 $(RTL_BUILD)/tb_sram_ctrl.log; exit $$status
	vvp -n $(RTL_BUILD)/tb_reset.vvp > $(RTL_BUILD)/tb_reset.log; \
	  status=$$?; tail -n 2 $(RTL_BUILD)/tb_reset.log; exit $$status

# The driver against the controller, each run in its own folder for its ops.txt; +macro, +wake
# and +lowv are the forms a deck uses
RTL_DRV_RUN = rm -rf $(RTL_BUILD)/drv_$(1) && mkdir -p $(RTL_BUILD)/drv_$(1) && \
  cd $(RTL_BUILD)/drv_$(1) && vvp -n ../tb_drv.vvp $(2) > tb_drv.log; \
  status=$$?; tail -n 1 tb_drv.log; exit $$status

test-rtl-drv: $(RTL_BUILD)/tb_drv.vvp
	$(call RTL_DRV_RUN,macro,+seq=macro +expect=macro)
	$(call RTL_DRV_RUN,wake,+seq=wake +expect=wake)
	$(call RTL_DRV_RUN,lowv,+lowv +period_ns=12000 +expect=lowv)
	$(call RTL_DRV_RUN,flags,+wake +period_ns=1000 +expect=wake)
	$(call RTL_DRV_RUN,no_cal_done,+macro +no_cal_done +expect=error)
	$(call RTL_DRV_RUN,no_seq,+expect=error)

# ngspice: the wrapper's node order, and the driver with the controller in one instance
test-rtl-cosim: rtl
	rm -rf $(RTL_BUILD)/order_run && mkdir -p $(RTL_BUILD)/order_run
	cd $(RTL_BUILD)/order_run && ngspice -b $(CURDIR)/tests/rtl/cosim_order.sp > ngspice.log 2>&1
	grep -E '^(checks_passed|order_errors) = ' $(RTL_BUILD)/order_run/ngspice.log
	grep -qx 'checks_passed = 16' $(RTL_BUILD)/order_run/ngspice.log
	grep -qx 'order_errors = 0' $(RTL_BUILD)/order_run/ngspice.log
	rm -rf $(RTL_BUILD)/bench_run && mkdir -p $(RTL_BUILD)/bench_run
	cd $(RTL_BUILD)/bench_run && ngspice -b $(CURDIR)/tests/rtl/bench_cosim.sp > ngspice.log 2>&1
	grep -E '^(checks_passed|bench_errors) = ' $(RTL_BUILD)/bench_run/ngspice.log
	grep -qx 'checks_passed = 9' $(RTL_BUILD)/bench_run/ngspice.log
	grep -qx 'bench_errors = 0' $(RTL_BUILD)/bench_run/ngspice.log
	test "$$(grep -cE '^(write|read) ' $(RTL_BUILD)/bench_run/ops.txt)" = 21
	grep -q '^end ' $(RTL_BUILD)/bench_run/ops.txt
	! grep -q '^error' $(RTL_BUILD)/bench_run/ops.txt

# Synthesis: read_slang turns an incomplete always_comb into a logic loop, so check -assert
# catches it along with any latch cell
RTL_SYNTH = read_slang $(RTL_CTRL); synth -top sram_ctrl; check -assert; \
  select -assert-none t:$$*latch* t:$$_DLATCH*; tee -o $(RTL_BUILD)/synth_stat.txt stat

test-rtl-synth: $(RTL_CTRL) | $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/synth.log -p '$(RTL_SYNTH)'
	grep -E '^ +[0-9]+ +cells' $(RTL_BUILD)/synth_stat.txt
