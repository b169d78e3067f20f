* DABIF clocking

.subckt dabif_clocking vdd vss clk clock_enable en q clk_buf clk_gated y yb bit

* Input clock buffer, always running so the enable synchronizer sees it
xclkin clk_buf clk vdd vss sg13g2_buf_4

* Clock gate, stops every flip-flop but the synchronizer in power-down
xgate gclk clk_buf clock_enable vdd vss sg13g2_lgcp_1
xclktree clk_gated gclk vdd vss sg13g2_buf_4

* Retiming flip-flop, sets the excess loop delay to one period.
* It samples the SR latch on the same edge that starts the comparator, so it
* takes the previous decision.
xretime y yb clk_gated q en vdd vss sg13g2_dfrbp_1

* Output driver
xbitout bit y vdd vss sg13g2_buf_2

.ends dabif_clocking
