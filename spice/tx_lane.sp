.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 clk8 clk8_b clk4 clk4_b clk2 clk2_b pad vdd vss
Xser d0 d1 d2 d3 d4 d5 d6 d7 clk2 clk2_b clk4 clk4_b even odd vdd vss ser_tree
Xmux even odd clk8 clk8_b serial vdd vss hr_mux
Xdrv serial pad vdd vss pulse_drv
Xpad pad vss pad
.ends tx_lane
