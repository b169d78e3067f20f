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
opt_clean -purge

tee -o build/logic/dabif_logic.stat stat -liberty $liberty
write_json build/logic/dabif_logic.json
write_verilog -noattr build/logic/dabif_logic.v
