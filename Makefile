# Notch IP: build, tests and runs

RTL_OUT := build/rtl
PYTHON ?= python3
TESTS := $(wildcard tests/test_*.py)

.PHONY: all rtl test logic-reset notch plot-tools signoff clean

all: rtl

rtl: $(RTL_OUT)/notch_cal.vvp

$(RTL_OUT)/notch_cal.vvp: rtl/notch_cal.sv
	mkdir -p $(RTL_OUT)
	iverilog -g2012 -o $@ $<

# reset test of the calibration logic in Icarus
logic-reset: $(RTL_OUT)/notch_cal_reset.vvp
	vvp -n $<

$(RTL_OUT)/notch_cal_reset.vvp: rtl/notch_cal.sv rtl/notch_cal_reset_tb.sv
	mkdir -p $(RTL_OUT)
	iverilog -g2012 -o $@ $^

# unit tests of the measurement scripts
test: rtl
	@status=0; for t in $(TESTS); do echo "== $$t"; $(PYTHON) $$t || status=1; done; exit $$status

# Matplotlib for the response plot, installed on first use
plot-tools:
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || { echo "installing matplotlib"; $(PYTHON) -m pip install -q matplotlib; }

# calibrated notch at the typical corner, with a plot of its response
notch: rtl plot-tools
	bench/run.sh calnotch tt
	$(PYTHON) bench/notchfit.py build/run/calnotch_tt/calnotch.dat 1.2
	$(PYTHON) bench/plot_response.py build/run/calnotch_tt/calnotch.dat build/response_tt.png

signoff: rtl
	signoff run signoff/notch.toml

clean:
	rm -rf build
