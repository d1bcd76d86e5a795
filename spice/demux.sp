.subckt demux even odd clk8 clk8_b clk4 clk4_b clk2 clk2_b q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* CAPTURE
* clk4, clk4_b and clk2_b are not used. Each half is captured by a flop on the edge of its own
* sampling clock that launched it, one period later, so it has a whole period less the
* sampler's clock-to-q of setup. Each capture flop closes one or two inverters after that
* edge, so the sampler's clock-to-q less those inverters is the hold margin.
Xe0m even clk8 e0m a8 a8_b vdd vss demux_capture
Xe0s e0m e0 a8 a8_b vdd vss demux_latch
Xo0m odd clk8_b o0m b8 b8_b vdd vss demux_capture
Xo0s o0m o0 b8 b8_b vdd vss demux_latch

* SHIFT AND BYTE CLOCKS
* The shift flops close on the odd capture buffer's b8_b and a stronger copy of its b8, so
* the odd flop's output moves only after they have closed.
Xsck b8_b sck vdd vss demux_shift_clock
Xck2 clk2 ck2 ck2_b vdd vss demux_byte_clock

* EVEN HANDOVER CLOCK
* The even half crosses from clk8 to clk8_b in the first even shift flop, which closes two
* small inverters after the other shift flops to give the handover more setup.
Me1kbn e1ck_b sck vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 10 gate fins of one flop and e1ck's driver, fanout 2.5, 11 ps at ss_hot
Me1kbp e1ck_b sck vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 10 gate fins of one flop and e1ck's driver, fanout 2.5, 11 ps at ss_hot
Me1kn e1ck e1ck_b vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 6 gate fins of one flop, fanout 1.5, 8 ps at ss_hot
Me1kp e1ck e1ck_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 6 gate fins of one flop, fanout 1.5, 8 ps at ss_hot

* SHIFT REGISTERS ON CLK8_B
Xe1 e0 e1ck e1ck_b e1 vdd vss demux_flop
Xe2 e1 sck b8_b e2 vdd vss demux_flop
Xe3 e2 sck b8_b e3 vdd vss demux_flop
Xe4 e3 sck b8_b e4 vdd vss demux_flop
Xo1 o0 sck b8_b o1 vdd vss demux_flop
Xo2 o1 sck b8_b o2 vdd vss demux_flop
Xo3 o2 sck b8_b o3 vdd vss demux_flop

* BYTE CAPTURE ON CLK2
Xq0 e4 ck2 ck2_b q0 vdd vss demux_flop
Xq1 o3 ck2 ck2_b q1 vdd vss demux_flop
Xq2 e3 ck2 ck2_b q2 vdd vss demux_flop
Xq3 o2 ck2 ck2_b q3 vdd vss demux_flop
Xq4 e2 ck2 ck2_b q4 vdd vss demux_flop
Xq5 o1 ck2 ck2_b q5 vdd vss demux_flop
Xq6 e1 ck2 ck2_b q6 vdd vss demux_flop
Xq7 o0 ck2 ck2_b q7 vdd vss demux_flop

* WIRE LOADS
Cw_e0m e0m vss {0.15f*cp_scale*wire_scale}
Cw_e0 e0 vss {0.15f*cp_scale*wire_scale}
Cw_e1ck e1ck vss {0.15f*cp_scale*wire_scale}
Cw_e1ck_b e1ck_b vss {0.15f*cp_scale*wire_scale}
Cw_e1 e1 vss {0.15f*cp_scale*wire_scale}
Cw_e2 e2 vss {0.15f*cp_scale*wire_scale}
Cw_e3 e3 vss {0.15f*cp_scale*wire_scale}
Cw_e4 e4 vss {0.15f*cp_scale*wire_scale}
Cw_o0m o0m vss {0.15f*cp_scale*wire_scale}
Cw_o0 o0 vss {0.15f*cp_scale*wire_scale}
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

* Every flop's ck_b falls before its ck rises, so that the keeper's p side already holds a
* rising inner node when the input's p side lets go of it. With ck a stage ahead, a falling
* data edge 40 ps ahead of a shift flop's clock was lost at ss_hot with doubled wire loads.
.subckt demux_shift_clock ck_b sck vdd vss
Mskn sck ck_b vss vss nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: 36 gate fins of six flops and 4 of the handover clock, fanout 3.3, 14 ps at ss_hot
Mskp sck ck_b vdd vdd pmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: 36 gate fins of six flops and 4 of the handover clock, fanout 3.3, 14 ps at ss_hot
Cw_sck sck vss {0.15f*cp_scale*wire_scale}
.ends demux_shift_clock

* ck2 is made from ck2_b rather than from clk2_b, so that it follows ck2_b. Two small
* inverters ahead of it move the byte capture about 1.4 FO4 later, into the middle of the
* time that the shift flops hold their bits.
.subckt demux_byte_clock clk2 ck2 ck2_b vdd vss
Mdl1n dl1 clk2 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: 6 gate fins of the next delay inverter, fanout 3, 12 ps at ss_hot
Mdl1p dl1 clk2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: 6 gate fins of the next delay inverter, fanout 3, 12 ps at ss_hot
Mdl2n dl2 dl1 vss vss nmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: 12 gate fins of ck2_b's driver, fanout 2, 9 ps at ss_hot
Mdl2p dl2 dl1 vdd vdd pmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: 12 gate fins of ck2_b's driver, fanout 2, 9 ps at ss_hot
Mc2bn ck2_b dl2 vss vss nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: 48 gate fins of eight flops and 12 of ck2's driver, fanout 5, 19 ps at ss_hot
Mc2bp ck2_b dl2 vdd vdd pmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: 48 gate fins of eight flops and 12 of ck2's driver, fanout 5, 19 ps at ss_hot
Mc2n ck2 ck2_b vss vss nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: 48 gate fins of eight flops, fanout 4, FO4 15.3 ps at ss_hot
Mc2p ck2 ck2_b vdd vdd pmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: 48 gate fins of eight flops, fanout 4, FO4 15.3 ps at ss_hot
Cw_dl1 dl1 vss {0.15f*cp_scale*wire_scale}
Cw_dl2 dl2 vss {0.15f*cp_scale*wire_scale}
Cw_ck2 ck2 vss {0.15f*cp_scale*wire_scale}
Cw_ck2_b ck2_b vss {0.15f*cp_scale*wire_scale}
.ends demux_byte_clock

.subckt demux_capture d clk q ck ck_b vdd vss
Mckbn ck_b clk vss vss nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: the demux's clock input load of the first cut; 10 gate fins on the even side, fanout 0.8, and 58 on the odd side, fanout 4.8, 18 ps at ss_hot
Mckbp ck_b clk vdd vdd pmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: the demux's clock input load of the first cut; 10 gate fins on the even side, fanout 0.8, and 58 on the odd side, fanout 4.8, 18 ps at ss_hot
Mckn ck ck_b vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 6 gate fins of the master and slave, fanout 1.5, 8 ps at ss_hot
Mckp ck ck_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 6 gate fins of the master and slave, fanout 1.5, 8 ps at ss_hot
Xlatch d q ck_b ck vdd vss demux_latch
Cw_ck ck vss {0.15f*cp_scale*wire_scale}
Cw_ck_b ck_b vss {0.15f*cp_scale*wire_scale}
.ends demux_capture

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
