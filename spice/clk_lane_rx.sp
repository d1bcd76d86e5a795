.subckt clk_lane_rx padp padn rclk rclk_b vdd vss
Xpadp padp vss pad
Xpadn padn vss pad
Xrx padp padn rclk rclk_b vdd vss clk_rx
.ends clk_lane_rx
