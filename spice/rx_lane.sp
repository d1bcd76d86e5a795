.subckt rx_lane pad cal_en code0 code1 code2 code3 code4 code5 rclk rclk_b tap0 tap1 tap2 tap3
+ ph0 ph1 dcc0 dcc1 dcc2 dcc3 rst_n q0 q1 q2 q3 q4 q5 q6 q7 sclk clk2 vdd vss
Xpad pad vss pad
Xlatch pad cal_en osp osn nrz nrz_b vdd vss rx_latch
Xdac code0 code1 code2 code3 code4 code5 osp osn vdd vss offset_dac

* DESKEW
* tap3 to tap0 and ph1 ph0 carry the deskew code in Gray code.
Xdly rclk rclk_b tap0 tap1 tap2 tap3 early early_b late late_b tap_odd vdd vss dly_line
Xpi early early_b late late_b tap_odd ph0 ph1 dcc0 dcc1 dcc2 dcc3 sclk sclk_b vdd vss pi4

* SAMPLERS AND DEMUX
Xeven nrz sclk even even_b vdd vss sampler
Xodd nrz sclk_b odd odd_b vdd vss sampler
* out_b feeds the latch's own hysteresis, so it carries the samplers' input load
* too and the latch's rising and falling delays see equal loads.
Xload_even nrz_b vss load_even load_even_b vdd vss sampler
Xload_odd nrz_b vss load_odd load_odd_b vdd vss sampler
Xdiv4 sclk sclk_b rst_n clk4 clk4_b vdd vss clk_div2
Xdiv2 clk4 clk4_b rst_n clk2 clk2_b vdd vss clk_div2
Xdmx even odd sclk sclk_b clk4 clk4_b clk2 clk2_b q0 q1 q2 q3 q4 q5 q6 q7 vdd vss demux
.ends rx_lane
