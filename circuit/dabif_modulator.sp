* DABIF bandpass sigma-delta modulator

.include dabif_clocking.sp
.include dabif_resonator.sp

* The logic (dabif_logic) is included by each bench, either as kit-cell
* transistors (dabif_logic.sp) or as the same gate netlist run in Icarus
* (dabif_logic_cosim.sp).

.subckt dabif_modulator vdd vss clk en inp inn trim0 trim1 trim2 trim3 bit valid

* Resonator
* It stays the first instance, so that a mismatch sample draws the same values
* for its devices here as in the notch bench's resonator, where the trim code
* of that sample is searched.
xresonator vdd vss sum1p sum1n x1p x1n x2p x2n inp inn vcm ib1 ib2 en int_rst therm0 therm1 therm2
+ therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 dabif_resonator

* Bias and clocks
xbias vdd vss en ib1 ib2 vcm ready dabif_bias
xclocking vdd vss clk clock_enable en q clk_buf clk_gated y yb bit dabif_clocking

* Wake-up sequencer and trim decoder
xlogic vdd vss clk_buf clk_gated en ready trim0 trim1 trim2 trim3 clock_enable int_rst valid
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12
+ therm13 therm14 dabif_logic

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
cwen en vss 30f
cwready ready vss 10f
cwrst int_rst vss 20f
cwce clock_enable vss 5f
cwclkbuf clk_buf vss 10f
cwvcm vcm vss 20f
cwib1 ib1 vss 10f
cwib2 ib2 vss 10f
cwy y vss 5f
cwyb yb vss 5f
cwtherm0 therm0 vss 10f
cwtherm1 therm1 vss 10f
cwtherm2 therm2 vss 10f
cwtherm3 therm3 vss 10f
cwtherm4 therm4 vss 10f
cwtherm5 therm5 vss 10f
cwtherm6 therm6 vss 10f
cwtherm7 therm7 vss 10f
cwtherm8 therm8 vss 10f
cwtherm9 therm9 vss 10f
cwtherm10 therm10 vss 10f
cwtherm11 therm11 vss 10f
cwtherm12 therm12 vss 10f
cwtherm13 therm13 vss 10f
cwtherm14 therm14 vss 10f

.ends dabif_modulator
