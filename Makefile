PYTHON ?= python3
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
NO_USE := sky130_fd_sc_hd__lpflow_*

.PHONY: all seq caps layout model model-wakeup plots function flow test crossed crossed-searched crossings search-fraction search-window search-clock signoff check clean

all: seq caps layout model

# SEQUENCER AS STANDARD CELLS
seq: build/seq/gurbq_seq.spice build/seq/cosim/seq_cosim.so

build/seq/gurbq_seq.json: rtl/gurbq_seq.sv
	mkdir -p build/seq
	yosys -q -l build/seq/synth.log -p "read_liberty -lib $(LIBERTY); read_slang -D GURBQ_KIT_CELLS $<; synth -top gurbq_seq -flatten; \
	  dfflibmap -liberty $(LIBERTY) -dont_use $(NO_USE); abc -liberty $(LIBERTY) -dont_use $(NO_USE); \
	  opt_clean; hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  rename -enumerate; stat -liberty $(LIBERTY); write_json $@; write_verilog -noattr build/seq/gurbq_seq.v"

build/seq/gurbq_seq.spice: build/seq/gurbq_seq.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice --top gurbq_seq \
	  --ports "CLK RST_N EN BIAS_OK TRIM0 TRIM1 TRIM2 CAL AUTO CMP RUN READY CODE0 CODE1 CODE2 CODE3 CODE4 SEARCH AZ1 AZ2 STEP" --output $@

# SEQUENCER AS RTL FOR D_COSIM, built by ngspice's Verilator script
build/seq/cosim/seq_cosim.so: bench/seq_cosim.v rtl/gurbq_seq.sv
	rm -rf build/seq/cosim && mkdir -p build/seq/cosim
	cd build/seq/cosim && ngspice vlnggen -- --top-module seq_cosim $(abspath $^) > vlnggen.log
	test -f $@

# CAPACITOR ARRAY NETLIST
caps: spice/gurbq_caps.spice spice/gurbq_trim_legs.spice

spice/gurbq_caps.spice: scripts/gen_caps.py
	$(PYTHON) $< $@

spice/gurbq_trim_legs.spice: scripts/gen_trim_legs.py
	$(PYTHON) $< $@

# REAL-NUMBER MODEL
model: build/model/gurbq_model.vvp

build/model/gurbq_model.vvp: model/gurbq_model.sv rtl/gurbq_seq.sv
	mkdir -p build/model
	iverilog -g2012 -s gurbq_model -o $@ $^

# WAKE-UP OF THE MODEL OVER THE TRIM CODES, OUTSIDE CI: recorded in doc/notes/model_records.md
model-wakeup: model
	signoff sim signoff/gurbq.toml model --corner tt --out build/model_wakeup/sim
	$(PYTHON) scripts/model_wakeup.py build/model_wakeup/sim/spec/model/tt

# DRAWN CORE AND BIAS
layout: build/gds/gurbq_core.gds build/gds/gurbq_bias.gds

build/gds/gurbq_core.gds: layout/gurbq_core.py layout/ota.py layout/caps.py layout/layers.py
	$(PYTHON) layout/gurbq_core.py $@

build/gds/gurbq_bias.gds: layout/gurbq_bias.py layout/ota.py layout/layers.py scripts/gen_trim_legs.py
	$(PYTHON) layout/gurbq_bias.py $@

plots: doc/gurbq_core.png doc/gurbq_bias.png doc/response.png doc/searched_cutoff.png

# DATASHEET CURVES, about ten minutes on 8 cores
doc/response.png: build/gds/gurbq_core.gds scripts/datasheet_plots.py
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	signoff extract signoff/core.toml gurbq_core
	signoff extract signoff/bias.toml gurbq_bias
	$(PYTHON) scripts/datasheet_plots.py

# SEARCHED CUTOFF OF 30 MISMATCHED DIES, about five minutes on 8 cores
doc/searched_cutoff.png: all scripts/search_histogram.py
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	signoff extract signoff/core.toml gurbq_core
	signoff extract signoff/bias.toml gurbq_bias
	signoff sim signoff/gurbq.toml searched_die --corner tt --samples 30 --out build/searched_die
	$(PYTHON) scripts/search_histogram.py build/searched_die/spec

doc/gurbq_core.png: build/gds/gurbq_core.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@

doc/gurbq_bias.png: build/gds/gurbq_bias.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@

# SEQUENCER THROUGH THE OPENROAD FLOW
flow:
	signoff sim signoff/gurbq.toml flow --corner tt

# MAIN JOB AND TESTS
function: all
	signoff sim signoff/gurbq.toml function --corner tt

test: all
	$(PYTHON) tests/run.py
	$(PYTHON) flow/test_read_reports.py
	$(PYTHON) tests/model_cases.py

# SWEEP OUTSIDE CI: the cutoff over crossed transistor and res/cap corners, recorded in doc/notes/trim_range.md
crossed: all
	signoff extract signoff/core.toml gurbq_core
	signoff extract signoff/bias.toml gurbq_bias
	$(PYTHON) scripts/crossed_corners.py

crossed-searched: all
	signoff extract signoff/core.toml gurbq_core
	signoff extract signoff/bias.toml gurbq_bias
	$(PYTHON) scripts/crossed_corners.py --searched

# BLOCK BENCHES AT THE CROSSINGS, OUTSIDE CI: recorded in doc/notes/crossings.md
CROSSINGS := ss_cold_lowrc ff_hot_highrc sf_cold sf_hot fs_cold fs_hot \
  sf_cold_lowrc sf_cold_highrc sf_hot_lowrc sf_hot_highrc fs_cold_lowrc fs_cold_highrc fs_hot_lowrc fs_hot_highrc
crossings: all
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  signoff sim bench/crossings.toml bias clamp ota wakeup supply startup psrr --corner $$corner --samples 0 -j 4 \
	    --out build/crossings/$$corner | tee build/crossings/$$corner.log; \
	done

# SEARCH THRESHOLD AND SEARCHED DIES, OUTSIDE CI: recorded in doc/notes/search_threshold.md
search-fraction: all
	signoff extract signoff/core.toml gurbq_core
	signoff extract signoff/bias.toml gurbq_bias
	signoff sim bench/crossings.toml search_fraction --corner tt --out build/search_fraction

search-window: all
	signoff extract signoff/core.toml gurbq_core
	signoff extract signoff/bias.toml gurbq_bias
	signoff sim signoff/gurbq.toml searched_window --corner tt --samples 30 --out build/search_window

# SEARCH AGAINST A CLOCK 2% OFF, OUTSIDE CI: recorded in doc/notes/search_clock.md
search-clock: all
	signoff extract signoff/core.toml gurbq_core
	signoff extract signoff/bias.toml gurbq_bias
	signoff sim signoff/gurbq.toml searched --corner tt --at clk_period=102.04e-9,98.04e-9 --out build/search_clock

signoff: all
	signoff run signoff/core.toml
	signoff run signoff/bias.toml
	signoff run signoff/gurbq.toml

check: test
	@status=0; signoff run signoff/core.toml || status=$$?; \
	signoff run signoff/bias.toml || status=$$?; \
	signoff run signoff/gurbq.toml || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
