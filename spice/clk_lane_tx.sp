.subckt clk_lane_tx inp inn rst_n clk8 clk8_b clk4 clk4_b clk2 clk2_b padp padn vdd vss
Xin inp inn clk8 clk8_b vdd vss clk_in
Xdiv4 clk8 clk8_b rst_n clk4 clk4_b vdd vss clk_div2 route_um=720 load_ff=20
Xdiv2 clk4 clk4_b rst_n clk2 clk2_b vdd vss clk_div2 route_um=720 load_ff=20

* FORWARDED CLOCK
* Copies of the data mux with constant inputs, so the clock edges track the
* data edges in delay and over corners.
Xmuxp vdd vss clk8 clk8_b serp vdd vss hr_mux
Xmuxn vss vdd clk8 clk8_b sern vdd vss hr_mux
Xdrvp serp padp vdd vss pulse_drv
Xdrvn sern padn vdd vss pulse_drv
Xpadp padp vss pad
Xpadn padn vss pad
.ends clk_lane_tx
