# DABIF logic synthesis
yosys -import

set liberty build/logic/typ.lib

# Map each module on its own, so each becomes its own subcircuit
foreach top {dabif_sequencer dabif_trim_decoder} {
    puts "synth: $top"
    design -reset
    read_slang rtl/dabif_sequencer.sv rtl/dabif_trim_decoder.sv --top $top
    hierarchy -check -top $top
    synth -top $top
    dfflibmap -liberty $liberty
    abc -liberty $liberty
    opt_clean -purge
    insbuf -buf sg13g2_buf_1 A X
    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    opt_clean -purge
    tee -o build/logic/$top.stat stat -liberty $liberty
    write_json build/logic/$top.json
    write_verilog -noattr build/logic/$top.v
}
