# DABIF logic synthesis
yosys -import

set liberty build/logic/typ.lib

# Map the logic into kit cells
read_slang rtl/dabif_sequencer.sv rtl/dabif_trim_decoder.sv rtl/dabif_logic.sv --top dabif_logic
hierarchy -check -top dabif_logic
synth -top dabif_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Buffer port-to-port nets and tie constants
insbuf -buf sg13g2_buf_1 A X
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# Delay the clock gate enable.
# The SDC asks clock_enable to change 0.5 ns after clk for the clock gate's
# hold, and the flop alone gives about 0.12 ns at the fast corner. Two delay
# cells are placed here, so the committed netlist that the benches simulate
# meets the same budget as the routed one, where the flow adds its own.
yosys cd dabif_logic
set found [string trim [tee -q -s result.string select -list w:clock_enable %x:+\[Q\] t:sg13g2_dfrbpq_1 %i]]
if {![regexp {^dabif_logic/(\S+)$} $found -> driver]} {
  error "synth: clock_enable is not driven by exactly one flip-flop ($found)"
}
add -wire clock_enable_early 1
add -wire clock_enable_delayed 1
connect -port $driver Q clock_enable_early
connect -set clock_enable_delayed clock_enable_early
connect -set clock_enable clock_enable_delayed
insbuf -chain -buf sg13g2_dlygate4sd3_1 A X
yosys cd ..
opt_clean -purge

tee -o build/logic/dabif_logic.stat stat -liberty $liberty
write_json build/logic/dabif_logic.json
write_verilog -noattr build/logic/dabif_logic.v
