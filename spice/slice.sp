.subckt slice d0 d1 d2 d3 d4 d5 d6 d7 ckinp ckinn tx_rst_n clk8 clk8_b clk4 clk4_b clk2 clk2_b
+ txpad txckp txckn rxpad rxckp rxckn cal_en code0 code1 code2 code3 code4 code5
+ tap0 tap1 tap2 tap3 ph0 ph1 dcc0 dcc1 dcc2 dcc3 rx_rst_n q0 q1 q2 q3 q4 q5 q6 q7 sclk rxclk2
+ vdd_txd vdd_rxd vdd_txc vdd_rxc vss
Xclktx ckinp ckinn tx_rst_n clk8 clk8_b clk4 clk4_b clk2 clk2_b txckp txckn vdd_txc vss clk_lane_tx
Xtx d0 d1 d2 d3 d4 d5 d6 d7 clk8 clk8_b clk4 clk4_b clk2 clk2_b txpad vdd_txd vss tx_lane
Xclkrx rxckp rxckn rclk rclk_b vdd_rxc vss clk_lane_rx
Xrx rxpad cal_en code0 code1 code2 code3 code4 code5 rclk rclk_b tap0 tap1 tap2 tap3
+ ph0 ph1 dcc0 dcc1 dcc2 dcc3 rx_rst_n q0 q1 q2 q3 q4 q5 q6 q7 sclk rxclk2 vdd_rxd vss rx_lane
.ends slice
