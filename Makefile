# Notch IP: build, tests and runs

RTL_OUT := build/rtl
PYTHON ?= python3
TESTS := $(wildcard tests/test_*.py)

.PHONY: all rtl test logic-reset notch forced-sweep plot-tools signoff clean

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

# live notch at forced trim codes around the calibrated one, at the typical corner
SWEEP_CODES ?= 16 17 18
forced-sweep: rtl
	@for code in $(SWEEP_CODES); do \
	  bits="ti4=$$((code >> 4 & 1)) ti3=$$((code >> 3 & 1)) ti2=$$((code >> 2 & 1)) ti1=$$((code >> 1 & 1)) ti0=$$((code & 1))"; \
	  bench/run.sh forced tt $$bits || exit 1; \
	  $(PYTHON) bench/notchfit.py build/run/forced_tt_$$(echo $$bits | tr ' =' '__')/forced.dat 1.2 --forced || exit 1; \
	done

signoff: rtl
	signoff run signoff/notch.toml

clean:
	rm -rf build
