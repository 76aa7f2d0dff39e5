# Logic builds, from the repository root

RTL_BUILD ?= build/rtl
IVERILOG  ?= iverilog

RTL_DDS_SOURCES = rtl/subcarrier_dds.sv rtl/subcarrier_dds_cosim.sv

.PHONY: rtl
rtl: $(RTL_BUILD)/dds.vvp

# d_cosim image for ngspice. Keep the name short and lower case, because
# ngspice lowers the case of sim_args.
$(RTL_BUILD)/dds.vvp: $(RTL_DDS_SOURCES) rtl/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s subcarrier_dds_cosim -o $@ $(RTL_DDS_SOURCES)

# Real-number model, asked by the trim routine and the nine-code bench
MODEL_SOURCES = model/odisweep_model.sv model/model_query.sv

rtl: $(RTL_BUILD)/model.vvp

$(RTL_BUILD)/model.vvp: $(MODEL_SOURCES) rtl/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s model_query -o $@ $(MODEL_SOURCES)

# Logic benches, run by bench/logic.tcl: the DDS checked around the model, and its
# reset test
LOGIC_CHECK_SOURCES = rtl/subcarrier_dds.sv model/odisweep_model.sv bench/logic_check.sv
LOGIC_RESET_SOURCES = rtl/subcarrier_dds.sv bench/logic_reset.sv

rtl: $(RTL_BUILD)/logic_check.vvp $(RTL_BUILD)/logic_reset.vvp

$(RTL_BUILD)/logic_check.vvp: $(LOGIC_CHECK_SOURCES) rtl/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s logic_check -o $@ $(LOGIC_CHECK_SOURCES)

$(RTL_BUILD)/logic_reset.vvp: $(LOGIC_RESET_SOURCES) rtl/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s logic_reset -o $@ $(LOGIC_RESET_SOURCES)
