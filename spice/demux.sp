.subckt demux even odd clk8 clk8_b clk4 clk4_b clk2 clk2_b q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* LOCAL CLOCKS
* Unused: clk4 and clk4_b. Every stage retimes on the falling edge of clk8, so the byte
* depends only on where clk2 rises against clk8.
Mc8n ck8 clk8_b vss vss nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: 45 clock gate fins, fanout 3.8, FO4 15.3 ps at ss_hot
Mc8p ck8 clk8_b vdd vdd pmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: 45 clock gate fins, fanout 3.8, FO4 15.3 ps at ss_hot
Mc8bn ck8_b clk8 vss vss nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: 45 clock gate fins, fanout 3.8, FO4 15.3 ps at ss_hot
Mc8bp ck8_b clk8 vdd vdd pmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: 45 clock gate fins, fanout 3.8, FO4 15.3 ps at ss_hot
Mc2n ck2 clk2_b vss vss nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: 48 clock gate fins, fanout 4, FO4 15.3 ps at ss_hot
Mc2p ck2 clk2_b vdd vdd pmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: 48 clock gate fins, fanout 4, FO4 15.3 ps at ss_hot
Mc2bn ck2_b clk2 vss vss nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: 48 clock gate fins, fanout 4, FO4 15.3 ps at ss_hot
Mc2bp ck2_b clk2 vdd vdd pmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: 48 clock gate fins, fanout 4, FO4 15.3 ps at ss_hot

* RETIMING TO THE FALLING EDGE OF CLK8
* The odd latch closes on the rising edge, in the middle of the odd bit, to give the
* first odd flop its hold time against the odd sampler.
Xe1 even ck8_b ck8 e1 vdd vss demux_flop
Xodd odd ol ck8_b ck8 vdd vss demux_latch
Xo1 ol ck8_b ck8 o1 vdd vss demux_flop

* SHIFT REGISTERS
Xe2 e1 ck8_b ck8 e2 vdd vss demux_flop
Xe3 e2 ck8_b ck8 e3 vdd vss demux_flop
Xe4 e3 ck8_b ck8 e4 vdd vss demux_flop
Xo2 o1 ck8_b ck8 o2 vdd vss demux_flop
Xo3 o2 ck8_b ck8 o3 vdd vss demux_flop

* BYTE CAPTURE ON CLK2
Xq0 e4 ck2 ck2_b q0 vdd vss demux_flop
Xq1 o3 ck2 ck2_b q1 vdd vss demux_flop
Xq2 e3 ck2 ck2_b q2 vdd vss demux_flop
Xq3 o2 ck2 ck2_b q3 vdd vss demux_flop
Xq4 e2 ck2 ck2_b q4 vdd vss demux_flop
Xq5 o1 ck2 ck2_b q5 vdd vss demux_flop
Xq6 e1 ck2 ck2_b q6 vdd vss demux_flop
* The newest bit comes straight from the odd sampler, which holds it between falling
* edges of clk8, so it reaches the capture flop one latch delay sooner.
Xq7 odd ck2 ck2_b q7 vdd vss demux_flop

* WIRE LOADS
Cw_ck8 ck8 vss {0.15f*cp_scale*wire_scale}
Cw_ck8_b ck8_b vss {0.15f*cp_scale*wire_scale}
Cw_ck2 ck2 vss {0.15f*cp_scale*wire_scale}
Cw_ck2_b ck2_b vss {0.15f*cp_scale*wire_scale}
Cw_e1 e1 vss {0.15f*cp_scale*wire_scale}
Cw_e2 e2 vss {0.15f*cp_scale*wire_scale}
Cw_e3 e3 vss {0.15f*cp_scale*wire_scale}
Cw_e4 e4 vss {0.15f*cp_scale*wire_scale}
Cw_ol ol vss {0.15f*cp_scale*wire_scale}
Cw_o1 o1 vss {0.15f*cp_scale*wire_scale}
Cw_o2 o2 vss {0.15f*cp_scale*wire_scale}
Cw_o3 o3 vss {0.15f*cp_scale*wire_scale}
Cw_q0 q0 vss {0.15f*cp_scale*wire_scale}
Cw_q1 q1 vss {0.15f*cp_scale*wire_scale}
Cw_q2 q2 vss {0.15f*cp_scale*wire_scale}
Cw_q3 q3 vss {0.15f*cp_scale*wire_scale}
Cw_q4 q4 vss {0.15f*cp_scale*wire_scale}
Cw_q5 q5 vss {0.15f*cp_scale*wire_scale}
Cw_q6 q6 vss {0.15f*cp_scale*wire_scale}
Cw_q7 q7 vss {0.15f*cp_scale*wire_scale}
.ends demux

.subckt demux_latch d q en en_b vdd vss
Mip xp d vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins stacked: 4 gate fins on x, about FO4, 15.3 ps at ss_hot
Mie x en_b xp vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins stacked: 4 gate fins on x, about FO4, 15.3 ps at ss_hot
Min xn d vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins stacked: 4 gate fins on x, about FO4, 15.3 ps at ss_hot
Mien x en xn vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins stacked: 4 gate fins on x, about FO4, 15.3 ps at ss_hot
Mon q x vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: up to 10 gate fins on q, fanout 2.5, FO4 15.3 ps at ss_hot
Mop q x vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: up to 10 gate fins on q, fanout 2.5, FO4 15.3 ps at ss_hot
Mfp fp q vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin stacked: Ion 24.5 against 49 uA of the input at ss_hot
Mfe x en fp vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin stacked: Ion 24.5 against 49 uA of the input at ss_hot
Mfn fn q vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin stacked: Ion 29.5 against 59 uA of the input at ss_hot
Mfen x en_b fn vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin stacked: Ion 29.5 against 59 uA of the input at ss_hot
Cw_x x vss {0.15f*cp_scale*wire_scale}
Cw_xp xp vss {0.15f*cp_scale*wire_scale}
Cw_xn xn vss {0.15f*cp_scale*wire_scale}
Cw_fp fp vss {0.15f*cp_scale*wire_scale}
Cw_fn fn vss {0.15f*cp_scale*wire_scale}
.ends demux_latch

.subckt demux_flop d ck ck_b q vdd vss
Xmaster d m ck_b ck vdd vss demux_latch
Xslave m q ck ck_b vdd vss demux_latch
Cw_m m vss {0.15f*cp_scale*wire_scale}
.ends demux_flop
