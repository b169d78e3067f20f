# DABIF build and checks

SIGNOFF_CONFIG := signoff/dabif.toml
CORE_CONFIG    := signoff/dabif_core.toml
SUPPLY_CONFIG  := signoff/dabif_supply.toml
MAGIC_RC       := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE     ?= python3

# Run four more jobs than cores, so that the twelve loop transients of the
# sign-off run (three corners, eight mismatch samples and the agreement run) go
# at once on 8 cores instead of in two waves.
SIGNOFF_JOBS   := $(shell echo $$(( $$(nproc) + 4 )))
KIT_CELLS      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
KIT_TYPICAL    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_VERILOG    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
LOGIC_SOURCES  := rtl/dabif_sequencer.sv rtl/dabif_trim_decoder.sv rtl/dabif_logic.sv rtl/synth.tcl rtl/spice_netlist.tcl

.PHONY: all loop logic model flow records burst levels plots wake-plot layout extracted plot netlist coefficients test test-tools blocks crossed long signoff results pending clean

# Run the modulator at typical and print its tone and SNDR
all: loop

loop: logic extracted
	signoff sim $(SIGNOFF_CONFIG) loop --corner tt --samples 0

# Synthesize the logic into kit cells
logic: build/logic/dabif_logic.sp build/logic/dabif_logic.vvp

build/logic/dabif_logic.sp: $(LOGIC_SOURCES)
	mkdir -p build/logic
	cp $(KIT_TYPICAL) build/logic/typ.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c rtl/synth.tcl
	tclsh rtl/spice_netlist.tcl $(KIT_CELLS) $@ build/logic/dabif_logic.json

# Compile the gate netlist for co-simulation in ngspice.
# Icarus cannot parse the kit's specify blocks, whose delays are all zero, so a
# copy without them is made outside the tree for the compile only. The specify
# blocks also drive the cells' delayed_ inputs, which then take the pins direct.
build/logic/dabif_logic.vvp: build/logic/dabif_logic.sp
	scratch=$$(mktemp -d) && \
	  sed -e '/^[[:space:]]*specify/,/^[[:space:]]*endspecify/d' -e 's/delayed_//g' $(KIT_VERILOG)/sg13g2_stdcell.v > $$scratch/cells.v && \
	  { echo '`timescale 1ns/10ps'; cat build/logic/dabif_logic.v; } > $$scratch/logic.v && \
	  iverilog -g2012 -o $@ -s dabif_logic $$scratch/logic.v $$scratch/cells.v $(KIT_VERILOG)/sg13g2_udp.v; \
	  status=$$?; rm -rf $$scratch; exit $$status

# Route the logic through the stock flow in build/flow, time the routed and
# the committed netlists, and print their slack and the route violations
ROUTED_NETLIST := build/flow/results/ihp-sg13g2/dabif_logic/base/dabif_logic_routed.v
FLOW_SOURCES   := rtl/dabif_sequencer.sv rtl/dabif_trim_decoder.sv rtl/dabif_logic.sv \
                  flow/config.mk flow/dabif_logic.sdc flow/flow.tcl flow/timing.tcl flow/committed.tcl
FLOW_RUN       := openroad -no_init -no_splash -exit flow/flow.tcl

flow: logic
	$(FLOW_RUN)

# Route again for the sequencer bench only when the sources have changed
$(ROUTED_NETLIST): $(FLOW_SOURCES) build/logic/dabif_logic.sp
	$(FLOW_RUN)

# Compile the real-number loop model
model: build/model/obj/dabif_model

build/model/obj/dabif_model: model/dabif_model.sv model/dabif_model_tb.sv
	mkdir -p build/model
	verilator --binary -O2 -CFLAGS -O2 --quiet-exit -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
	  model/dabif_model.sv model/dabif_model_tb.sv --top-module dabif_model_tb \
	  -Mdir build/model/obj -o dabif_model > build/model.log 2>&1 || { cat build/model.log; exit 1; }

# Draw the OTA core and capacitor bank, failing on any Magic DRC error
layout: build/layout/dabif_ota_core.gds build/layout/dabif_capbank.gds

build/layout/dabif_ota_core.gds build/layout/dabif_capbank.gds &: layout/dabif_core.tcl
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/dabif_core.tcl

# Extract the drawn OTA, merge its parallel fingers and reduce its wiring for simulation
extracted: build/layout/dabif_ota_core.reduced.spice

# The extraction runs from a copy of the core configuration without the
# extracted key, which names the reduced netlist.
build/layout/dabif_ota_core.reduced.spice: build/layout/dabif_ota_core.gds layout/merge_fingers.tcl layout/reduce_wiring.tcl
	sed '/^extracted = /d' $(CORE_CONFIG) > build/layout/extract.toml
	signoff extract build/layout/extract.toml dabif_ota_core
	tclsh layout/merge_fingers.tcl build/extracted/dabif_ota_core.spice build/layout/dabif_ota_core.merged.spice
	tclsh layout/reduce_wiring.tcl vss 0.1e-15 build/layout/dabif_ota_core.merged.spice $@

# Plot both drawn cells for the documentation
plot: layout
	$(PYTHON_EXE) layout/plot_core.py build/layout doc/layout_core.png

# Refresh the committed gate netlist from a new synthesis
netlist: logic
	cp build/logic/dabif_logic.sp circuit/dabif_logic.sp

# Solve the loop coefficients with the summer time constant measured at tt
coefficients: logic extracted
	signoff sim $(SIGNOFF_CONFIG) summer --corner tt --samples 0 --out build/coefficients | tee build/coefficients.log
	tau=$$(sed -n 's/.*tau_ns=\([0-9.e+-]*\).*/\1/p' build/coefficients.log | head -1); \
	  test -n "$$tau" || { echo "coefficients: the summer bench printed no tau_ns"; exit 1; }; \
	  tclsh model/coefficients.tcl -tau $$tau -comparator 2.5 -excess 1.0

# What CI runs
test: logic extracted model flow test-tools blocks signoff

# Run the block benches that no row uses, at the corners where their budgets
# bind
blocks: logic extracted
	signoff sim $(SIGNOFF_CONFIG) capbank --corner slow_cold --out build/blocks/capbank
	signoff sim $(SIGNOFF_CONFIG) comparator --corner slow_cold --out build/blocks/comparator_slow_cold
	signoff sim $(SIGNOFF_CONFIG) comparator --corner fast_hot --out build/blocks/comparator_fast_hot
	signoff sim $(SIGNOFF_CONFIG) comparator_offset --corner tt --samples 8 --out build/blocks/comparator_offset
	signoff sim $(SIGNOFF_CONFIG) clocking --corner slow_cold --out build/blocks/clocking_slow_cold
	signoff sim $(SIGNOFF_CONFIG) clocking --corner fast_hot --out build/blocks/clocking_fast_hot
	signoff sim $(SIGNOFF_CONFIG) bias --corner tt --out build/blocks/bias

test-tools: model
	tclsh tests/spectrum.test
	tclsh tests/trim.test
	tclsh tests/merge_fingers.test
	tclsh tests/reduce_wiring.test
	tclsh tests/liberty.test
	tclsh tests/model.test
	tclsh tests/results.test

# Run each block's shortest bench at the crossed corners, outside CI
crossed: logic extracted
	tclsh benches/crossed.tcl

# Run the loop for 1056 measured cycles at each corner, outside CI
LONG_CONFIG := build/long/dabif_long.toml
long: logic extracted
	tclsh benches/config.tcl $(SIGNOFF_CONFIG) $(LONG_CONFIG) loop_long "tclsh benches/loop.tcl 1056" loop 180
	for corner in tt slow_cold fast_hot; do \
	  signoff sim $(LONG_CONFIG) loop_long --corner $$corner --samples 0 --out build/long/$$corner > build/long/$$corner.log 2>&1 & \
	done; wait
	grep -h '^loop_long' build/long/*.log | tee build/long/results.txt

# Run the loop at 0 dBFS and -2 dBFS at each corner, outside CI, where the
# model's peak falls
LEVEL_CONFIG := build/level/dabif_level.toml
LEVEL_BENCHES := full_scale:0 two_below:-2
levels: logic extracted
	tclsh benches/config.tcl $(SIGNOFF_CONFIG) $(LEVEL_CONFIG) \
	  $(foreach pair,$(LEVEL_BENCHES),loop_$(word 1,$(subst :, ,$(pair))) "tclsh benches/loop.tcl 256 $(word 2,$(subst :, ,$(pair)))" loop 180)
	for corner in tt slow_cold fast_hot; do \
	  for pair in $(LEVEL_BENCHES); do \
	    bench=loop_$${pair%%:*}; \
	    signoff sim $(LEVEL_CONFIG) $$bench --corner $$corner --samples 0 \
	      --out build/level/$${corner}_$$bench > build/level/$${corner}_$$bench.log 2>&1 & \
	  done; \
	done; wait
	grep -H -E '^loop_|stopped|failed|exited' build/level/*.log | tee build/level/results.txt

# Run the model's long records at every corner, outside CI, and collect their
# figures, failures too, in doc/model_records.txt
RECORDS_CONFIG := build/records/dabif_records.toml
records: logic extracted model
	tclsh benches/config.tcl $(SIGNOFF_CONFIG) $(RECORDS_CONFIG) \
	  model_records "tclsh benches/model_records.tcl" model 60 notch_codes "tclsh benches/notch_codes.tcl" notch -
	for corner in tt slow_cold fast_hot; do \
	  signoff sim $(RECORDS_CONFIG) model_records --corner $$corner --samples 0 --out build/records/$$corner > build/records/$$corner.log 2>&1 & \
	done; \
	  signoff sim $(RECORDS_CONFIG) notch_codes --corner tt --samples 0 --out build/records/codes > build/records/codes.log 2>&1; wait
	tclsh doc/collect_records.tcl build/records doc/model_records.txt

# Plot the datasheet curves from make records and a wake run at tt
plots: records
	signoff sim $(SIGNOFF_CONFIG) wake --corner tt --samples 0 --out build/fig_wake
	tclsh doc/figures.tcl build

# Plot the wake-up curve alone from a wake run at tt
wake-plot: logic extracted
	signoff sim $(SIGNOFF_CONFIG) wake --corner tt --samples 0 --out build/fig_wake
	tclsh doc/figures.tcl build wake.png

# Run the transistor loop through a +6 dBFS burst at tt, outside CI
BURST_CONFIG := build/burst/dabif_burst.toml
burst: logic extracted
	tclsh benches/config.tcl $(SIGNOFF_CONFIG) $(BURST_CONFIG) burst "tclsh benches/burst.tcl" loop 240
	signoff sim $(BURST_CONFIG) burst --corner tt --samples 0 --out build/burst/tt | tee build/burst/tt.log

# Tabulate the results and print the open items even when sign-off fails.
# The sequencer bench simulates the routed netlist from build/flow.
signoff: logic extracted model $(ROUTED_NETLIST)
	status=0; signoff run $(CORE_CONFIG) || status=$$?; \
	  signoff run -j $(SIGNOFF_JOBS) $(SUPPLY_CONFIG) || status=$$?; \
	  signoff run -j $(SIGNOFF_JOBS) $(SIGNOFF_CONFIG) || status=$$?; \
	  tclsh doc/results.tcl build/results.md $(CORE_CONFIG) $(SUPPLY_CONFIG) $(SIGNOFF_CONFIG) && cat build/results.md || status=1; \
	  echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Write the results table from the reports of the last sign-off run
results:
	tclsh doc/results.tcl doc/results.md $(CORE_CONFIG) $(SUPPLY_CONFIG) $(SIGNOFF_CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
