* serial: isolated bits through the transmit clocking, ser_tree and hr_mux into the driver
.include ../channel/trace.sp
.include ../spice/clk_lane_tx.sp
.include ../spice/tx_lane.sp

* SUPPLIES
* The run starts from zero with the supply ramping, because the operating point
* with reset held does not converge at ss_cold.
Vdd vdd 0 pwl(0 0 50p {vdd})

* CLOCK AND RESET
Vckp ckp_src 0 pulse({vdd/2-0.15} {vdd/2+0.15} 100p 15p 15p 47.5p 125p)
Rckp ckp_src ckinp 50
Vckn ckn_src 0 pulse({vdd/2+0.15} {vdd/2-0.15} 100p 15p 15p 47.5p 125p)
Rckn ckn_src ckinn 50
Vrst rst_src 0 pwl(0 0 485p 0 505p {vdd})
Rrst rst_src rst_n 200

* BYTES
* The first rising edge of clk2 after reset comes between 781 ps (ff_cold) and
* 926 ps (ss_hot with doubled wire loads), so the bytes change 250 ps ahead of
* 870 ps + k x 500 ps. The bytes are 00 00 11 22 44 88 00 FF EE DD BB 77 FF 55
* AA 55 00 00, bit 0 first on the line, which gives lone ones and zeros in every
* position after runs, across byte edges and in 1010.
Vd0 d0_src 0 pwl(
+ 0p 0 1120p 0 1140p {vdd} 1620p {vdd} 1640p 0 3620p 0 3640p {vdd} 4120p {vdd}
+ 4140p 0 4620p 0 4640p {vdd} 7120p {vdd} 7140p 0 7620p 0 7640p {vdd} 8120p {vdd}
+ 8140p 0 )
Rd0 d0_src d0 200
Vd1 d1_src 0 pwl(
+ 0p 0 1620p 0 1640p {vdd} 2120p {vdd} 2140p 0 3620p 0 3640p {vdd} 4620p {vdd}
+ 4640p 0 5120p 0 5140p {vdd} 6620p {vdd} 6640p 0 7120p 0 7140p {vdd} 7620p {vdd}
+ 7640p 0 )
Rd1 d1_src d1 200
Vd2 d2_src 0 pwl(
+ 0p 0 2120p 0 2140p {vdd} 2620p {vdd} 2640p 0 3620p 0 3640p {vdd} 5120p {vdd}
+ 5140p 0 5620p 0 5640p {vdd} 7120p {vdd} 7140p 0 7620p 0 7640p {vdd} 8120p {vdd}
+ 8140p 0 )
Rd2 d2_src d2 200
Vd3 d3_src 0 pwl(
+ 0p 0 2620p 0 2640p {vdd} 3120p {vdd} 3140p 0 3620p 0 3640p {vdd} 5620p {vdd}
+ 5640p 0 6120p 0 6140p {vdd} 6620p {vdd} 6640p 0 7120p 0 7140p {vdd} 7620p {vdd}
+ 7640p 0 )
Rd3 d3_src d3 200
Vd4 d4_src 0 pwl(
+ 0p 0 1120p 0 1140p {vdd} 1620p {vdd} 1640p 0 3620p 0 3640p {vdd} 4120p {vdd}
+ 4140p 0 4620p 0 4640p {vdd} 7120p {vdd} 7140p 0 7620p 0 7640p {vdd} 8120p {vdd}
+ 8140p 0 )
Rd4 d4_src d4 200
Vd5 d5_src 0 pwl(
+ 0p 0 1620p 0 1640p {vdd} 2120p {vdd} 2140p 0 3620p 0 3640p {vdd} 4620p {vdd}
+ 4640p 0 5120p 0 5140p {vdd} 6620p {vdd} 6640p 0 7120p 0 7140p {vdd} 7620p {vdd}
+ 7640p 0 )
Rd5 d5_src d5 200
Vd6 d6_src 0 pwl(
+ 0p 0 2120p 0 2140p {vdd} 2620p {vdd} 2640p 0 3620p 0 3640p {vdd} 5120p {vdd}
+ 5140p 0 5620p 0 5640p {vdd} 7120p {vdd} 7140p 0 7620p 0 7640p {vdd} 8120p {vdd}
+ 8140p 0 )
Rd6 d6_src d6 200
Vd7 d7_src 0 pwl(
+ 0p 0 2620p 0 2640p {vdd} 3120p {vdd} 3140p 0 3620p 0 3640p {vdd} 5620p {vdd}
+ 5640p 0 6120p 0 6140p {vdd} 6620p {vdd} 6640p 0 7120p 0 7140p {vdd} 7620p {vdd}
+ 7640p 0 )
Rd7 d7_src d7 200

* BENCH WIRE LOADS
Cw_ckinp ckinp 0 {0.15f*cp_scale*wire_scale}
Cw_ckinn ckinn 0 {0.15f*cp_scale*wire_scale}
Cw_rst rst_n 0 {0.15f*cp_scale*wire_scale}
Cw_d0 d0 0 {0.15f*cp_scale*wire_scale}
Cw_d1 d1 0 {0.15f*cp_scale*wire_scale}
Cw_d2 d2 0 {0.15f*cp_scale*wire_scale}
Cw_d3 d3 0 {0.15f*cp_scale*wire_scale}
Cw_d4 d4 0 {0.15f*cp_scale*wire_scale}
Cw_d5 d5 0 {0.15f*cp_scale*wire_scale}
Cw_d6 d6 0 {0.15f*cp_scale*wire_scale}
Cw_d7 d7 0 {0.15f*cp_scale*wire_scale}
Cw_rxpad rxpad 0 {0.2f*20*cp_scale*wire_scale}

* TRANSMITTER
Xclktx ckinp ckinn rst_n clk8 clk8_b clk4 clk4_b clk2 clk2_b txckp txckn vdd 0 clk_lane_tx
Xtx d0 d1 d2 d3 d4 d5 d6 d7 clk8 clk8_b clk4 clk4_b clk2 clk2_b txpad vdd 0 tx_lane

* CHANNEL AND FAR PADS
Xrxpad rxpad 0 pad
Xatxpad aggtx 0 pad
Xarxpad aggrx 0 pad
Xch txpad rxpad aggtx aggrx 0 trace_pair

.tran 1p 10n 0 2p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata serial.txt v(clk8) v(clk8_b) v(clk2) v(xtx.serial) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
echo "serial run done"
.endc
.end
