IVERILOG ?= iverilog

CTRL_RTL := rtl/brudiv_ctrl.sv
CTRL_COSIM_VVP := build/rtl/brudiv_ctrl_cosim.vvp

.PHONY: all clean

all: $(CTRL_COSIM_VVP)

# keep this path in lower case because ngspice lowers the case of d_cosim arguments
$(CTRL_COSIM_VVP): $(CTRL_RTL) benches/brudiv_ctrl_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s brudiv_ctrl_cosim -o $@ $^

clean:
	rm -rf build/rtl
