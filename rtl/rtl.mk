RTL_SOURCES  := rtl/orgel_ctrl.sv rtl/orgel_ctrl_cosim.sv
RTL_VVP      := build/rtl/orgel_ctrl.vvp
RTL_TB_VVP   := build/rtl/tb_orgel_ctrl.vvp
RTL_TB_NOWAIT_VVP := build/rtl/tb_orgel_ctrl_nowait.vvp

.PHONY: rtl rtl-test

rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s orgel_ctrl_cosim -o $@ $(RTL_SOURCES)

# TESTBENCH
$(RTL_TB_VVP): rtl/orgel_ctrl.sv tests/rtl/tb_orgel_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s tb_orgel_ctrl -o $@ $^

# Waits removed, to show that the testbench channel catches an early reading
$(RTL_TB_NOWAIT_VVP): rtl/orgel_ctrl.sv tests/rtl/tb_orgel_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s tb_orgel_ctrl -P tb_orgel_ctrl.NO_WAIT=1 -o $@ $^

rtl-test: $(RTL_VVP) $(RTL_TB_VVP) $(RTL_TB_NOWAIT_VVP)
	vvp -n $(RTL_TB_VVP)
	vvp -n $(RTL_TB_NOWAIT_VVP)
	ngspice -b tests/cases/cosim_smoke.sp
