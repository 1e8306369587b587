PYTHON ?= python3
CONFIG := signoff/bulrush.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all tables frontend gateload clock layout cosim tester test signoff check bench crossings slice-record clean logic flow datasheet

all: tables frontend clock layout cosim tester

tables:
	$(PYTHON) -m bulrush.gmid build

frontend: tables
	$(PYTHON) -m bulrush.kq choose --out circuits/frontend_values.spice

# the detector's gate load from the extracted layout, which the kQ tool reads from its committed file;
# it needs signoff's extraction, so all leaves it out
GATE_RUN = build/signoff/bulrush.sim.gate_load/spec/gate_load/tt
gateload: layout
	signoff sim $(CONFIG) gate_load --corner tt
	$(PYTHON) -m bulrush.kq gate --run $(GATE_RUN) --out circuits/detector_gate_load.txt

clock:
	$(PYTHON) -m bulrush.clockwave > benches/clock.sp

layout:
	$(PYTHON) -m layout.draw --out build/layout

# bw_logic for d_cosim; vlnggen names its library after a .v source, so an .sv build comes out as .so
cosim: build/cosim/bw_logic_cosim.so

build/cosim/bw_logic_cosim.so: rtl/bw_logic_cosim.sv rtl/bw_logic.sv
	rm -rf build/cosim/verilator && mkdir -p build/cosim/verilator
	cd build/cosim/verilator && ngspice vlnggen ../../../rtl/bw_logic_cosim.sv ../../../rtl/bw_logic.sv > vlnggen.log 2>&1
	mv build/cosim/verilator/.so $@

# bw_logic inside the trim-mode tester, for the cosimulation of the trim_mode bench
tester: build/rtl/trim_mode.vvp

build/rtl/trim_mode.vvp: rtl/trim_mode_tester.sv rtl/bw_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

test: all
	$(PYTHON) -m pytest -q tests

# every configuration: the receiver, and each drawn cell alone
signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

crossings: all
	$(PYTHON) -m bulrush.crossings

# the slice bench's carrier step against half of it at each corner, and the bench against the whole receiver at tt,
# written to doc/slice_record.rst; about an hour and a half of one core
slice-record: all
	$(PYTHON) -m bulrush.slice_record convergence
	$(PYTHON) -m bulrush.slice_record receiver
	$(PYTHON) -m bulrush.slice_record validation
	$(PYTHON) -m bulrush.slice_record document

# the datasheet's plots and results table, from the last whole sign-off run of the receiver
# plots and results table from the last whole sign-off run; RUN names the commit that the run was made on
RUN ?= $(shell git rev-parse --short HEAD)
datasheet:
	$(PYTHON) -m bulrush.datasheet build/signoff/bulrush doc "sign-off run of commit $(RUN)"
	$(PYTHON) -m bulrush.model.levels build/signoff/bulrush doc/slicing_levels.rst "sign-off run of commit $(RUN)"

# logic bench and reset test in Icarus, one figure each over every run
# every bench run has the model's noise off, so the bench judges the logic and not the bit error rate
# the trim offsets are 0.2, 0.5 and 0.8 of the model's 173 uV step, and 0.61 mV of either sign
LOGIC_DIR = $(or $(SIGNOFF_DIR),build/logic)
LOGIC_RUNS = trim_low trim_tie trim_high trim_negative wake
trim_low_args = +offset_uv=34.6 +noise_low_uv=0 +noise_high_uv=0 +direct
trim_tie_args = +offset_uv=86.5 +noise_low_uv=0 +noise_high_uv=0
trim_high_args = +offset_uv=138.4 +noise_low_uv=0 +noise_high_uv=0
trim_negative_args = +offset_uv=-610 +noise_low_uv=0 +noise_high_uv=0
wake_args = +offset_uv=610 +noise_low_uv=0 +noise_high_uv=0 +patterns

logic:
	@mkdir -p $(LOGIC_DIR)
	@iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_DIR)/reset.vvp rtl/tb_reset.sv rtl/bw_logic.sv
	@iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_DIR)/bench.vvp rtl/tb_logic.sv rtl/bw_logic.sv model/bw_rx_model.sv
	@vvp -n $(LOGIC_DIR)/reset.vvp > $(LOGIC_DIR)/reset.log || { cat $(LOGIC_DIR)/reset.log; exit 1; }
	@cat $(LOGIC_DIR)/reset.log
	@grep -Eq '^unknown_outputs = [0-9]+$$' $(LOGIC_DIR)/reset.log || { echo "reset test printed no unknown_outputs" >&2; exit 1; }
	@$(foreach run,$(LOGIC_RUNS),vvp -n $(LOGIC_DIR)/bench.vvp $($(run)_args) > $(LOGIC_DIR)/$(run).log || { cat $(LOGIC_DIR)/$(run).log; exit 1; };)
	@for run in $(LOGIC_RUNS); do echo "run $$run"; sed 's/^failures = /failures of the run: /' $(LOGIC_DIR)/$$run.log; done
	@awk '/^failures = [0-9]+$$/ { sum += $$3; runs++ } \
	  END { if (runs != $(words $(LOGIC_RUNS))) { print "a logic run printed no failures" > "/dev/stderr"; exit 1 } \
	  print "failures = " sum }' $(foreach run,$(LOGIC_RUNS),$(LOGIC_DIR)/$(run).log)

clean:
	rm -rf build
