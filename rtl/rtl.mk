RTL_SOURCES  := rtl/orgel_ctrl.sv rtl/orgel_ctrl_cosim.sv
RTL_VVP      := build/rtl/orgel_ctrl.vvp
RTL_ADC_VVP  := build/rtl/orgel_ctrl_adc.vvp
RTL_TB_VVP   := build/rtl/tb_orgel_ctrl.vvp
RTL_TB_NOWAIT_VVP := build/rtl/tb_orgel_ctrl_nowait.vvp

.PHONY: rtl rtl-test

rtl: $(RTL_VVP) $(RTL_ADC_VVP)

$(RTL_VVP): $(RTL_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s orgel_ctrl_cosim -o $@ $(RTL_SOURCES)

# The ADC bench drives stiff inputs, so its image has no settling frames and a single zero conversion.
$(RTL_ADC_VVP): $(RTL_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s orgel_ctrl_cosim -P orgel_ctrl_cosim.SETTLE_FRAMES=0 \
	  -P orgel_ctrl_cosim.ZERO_CONVERSIONS=1 -o $@ $(RTL_SOURCES)

# TESTBENCH
$(RTL_TB_VVP): rtl/orgel_ctrl.sv tests/rtl/tb_orgel_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s tb_orgel_ctrl -o $@ $^

# Waits removed: the gain step must read short and load a wrong trim, and the early-conversion monitor must fire
$(RTL_TB_NOWAIT_VVP): rtl/orgel_ctrl.sv tests/rtl/tb_orgel_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s tb_orgel_ctrl -P tb_orgel_ctrl.NO_WAIT=1 -o $@ $^

# The bit-order deck's check points are timed for four settling frames, so it runs on an image of its own
RTL_SMOKE_DIR := build/rtl/smoke

rtl-test: $(RTL_TB_VVP) $(RTL_TB_NOWAIT_VVP)
	vvp -n $(RTL_TB_VVP)
	vvp -n $(RTL_TB_NOWAIT_VVP)
	mkdir -p $(RTL_SMOKE_DIR)/build/rtl
	iverilog -g2012 -Wall -s orgel_ctrl_cosim -P orgel_ctrl_cosim.SETTLE_FRAMES=4 \
	  -o $(RTL_SMOKE_DIR)/build/rtl/orgel_ctrl.vvp $(RTL_SOURCES)
	cd $(RTL_SMOKE_DIR) && ngspice -b $(CURDIR)/tests/cases/cosim_bits.sp
