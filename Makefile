# DABIF build and checks

SIGNOFF_CONFIG := signoff/dabif.toml
KIT_CELLS      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
KIT_TYPICAL    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_SOURCES  := rtl/dabif_sequencer.sv rtl/dabif_trim_decoder.sv rtl/synth.tcl rtl/spice_netlist.tcl

.PHONY: all loop logic netlist coefficients test test-tools signoff pending clean

# Run the modulator at typical and print its tone and SNDR
all: loop

loop: logic
	signoff sim $(SIGNOFF_CONFIG) loop --corner tt

# Synthesize the logic into kit cells
logic: build/logic/dabif_logic.sp

build/logic/dabif_logic.sp: $(LOGIC_SOURCES)
	mkdir -p build/logic
	cp $(KIT_TYPICAL) build/logic/typ.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c rtl/synth.tcl
	tclsh rtl/spice_netlist.tcl $(KIT_CELLS) $@ build/logic/dabif_sequencer.json build/logic/dabif_trim_decoder.json

# Refresh the committed gate netlist from a new synthesis
netlist: logic
	cp build/logic/dabif_logic.sp circuit/dabif_logic.sp

# Print the loop coefficients and resistor values
coefficients:
	tclsh model/coefficients.tcl

# What CI runs
test: logic test-tools signoff pending

test-tools:
	tclsh tests/spectrum.test

signoff: logic
	signoff run $(SIGNOFF_CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
