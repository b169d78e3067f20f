* DABIF bandpass sigma-delta modulator

.include dabif_logic.sp
.include dabif_clocking.sp
.include dabif_resonator.sp

.subckt dabif_modulator vdd vss clk en inp inn trim0 trim1 trim2 trim3 bit valid

* Bias and wake-up
xbias vdd vss en ib1 ib2 vcm ready dabif_bias
xsequencer vdd vss clk_buf clk_gated en ready clock_enable int_rst valid dabif_sequencer
xclocking vdd vss clk clock_enable en q clk_buf clk_gated y yb bit dabif_clocking

* Trim decode
xdecoder vdd vss therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 trim0 trim1 trim2 trim3 dabif_trim_decoder

* Resonator
xresonator vdd vss sum1p sum1n x1p x1n x2p x2n inp inn vcm ib1 ib2 en int_rst therm0 therm1 therm2
+ therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 dabif_resonator

* Quantizer and feedback
xsummer x1p x1n x2p x2n tapp tapn sump sumn vss dabif_summer
xcomparator vdd vss sump sumn clk_gated q qb dabif_comparator
xdac vdd vss en y yb q qb sum1p sum1n tapp tapn dabif_dac

* Estimated wire loads
cwx1p x1p vss 15f
cwx1n x1n vss 15f
cwx2p x2p vss 15f
cwx2n x2n vss 15f
cws1p sum1p vss 10f
cws1n sum1n vss 10f
cwsump sump vss 5f
cwsumn sumn vss 5f
cwtapp tapp vss 5f
cwtapn tapn vss 5f
cwq q vss 5f
cwqb qb vss 5f
cwclk clk_gated vss 20f

.ends dabif_modulator
