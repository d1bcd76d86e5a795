.subckt hr_mux even odd clk8 clk8_b out vdd vss

* RETIMING ON THE RISING EDGE OF CLK8
* Both inputs change together about 110 ps after a falling edge of clk8 at tt (divider
* and select delay), so the next rising edge samples them near the middle of the bit.
Xe even clk8 clk8_b e vdd vss hr_mux_flop
Xo odd clk8 clk8_b o vdd vss hr_mux_flop
Xh o clk8_b clk8 h vdd vss hr_mux_latch

* 2:1 SELECT AT 8 GHZ
Xsel h e clk8 clk8_b out vdd vss hr_mux_sel

* WIRE LOADS
Cw_e e vss {0.15f*cp_scale*wire_scale}
Cw_o o vss {0.15f*cp_scale*wire_scale}
Cw_h h vss {0.15f*cp_scale*wire_scale}
Cw_out out vss {0.15f*cp_scale*wire_scale}
.ends

.subckt hr_mux_latch d en en_b q vdd vss
Mpwa w_p d vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin, 2-high: d to q in 1.8 FO4, 28 ps at ss_hot
Mpwb x en_b w_p vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin, 2-high: d to q in 1.8 FO4, 28 ps at ss_hot
Mnwb x en w_n vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin, 2-high: d to q in 1.8 FO4, 28 ps at ss_hot
Mnwa w_n d vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin, 2-high: d to q in 1.8 FO4, 28 ps at ss_hot
Cw_w_p w_p vss {0.15f*cp_scale*wire_scale}
Cw_w_n w_n vss {0.15f*cp_scale*wire_scale}
Mpo q x vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: 11 fins of select and keeper, fanout 5.5
Mno q x vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: 11 fins of select and keeper, fanout 5.5
Mpka k_p q vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: keeper, off while open
Mpkb x en k_p vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: keeper, off while open
Mnkb x en_b k_n vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: keeper, off while open
Mnka k_n q vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: keeper, off while open
Cw_k_p k_p vss {0.15f*cp_scale*wire_scale}
Cw_k_n k_n vss {0.15f*cp_scale*wire_scale}
Cw_x x vss {0.15f*cp_scale*wire_scale}
.ends

.subckt hr_mux_flop d clk clk_b q vdd vss
* master open while clk is low, slave while high
Xm d clk_b clk m vdd vss hr_mux_latch
Xs m clk clk_b q vdd vss hr_mux_latch
Cw_m m vss {0.15f*cp_scale*wire_scale}
.ends

.subckt hr_mux_sel a b s s_b y vdd vss
* Clock devices at the rails, data devices at n. The other order leaves the node
* inside each stack at the level of earlier bits, which delayed the first edge after
* a run by 3.5 ps at tt.
Mpaa a_p s_b vdd vdd pmos_lvt l=20n nfin=5 asej=4.6e-15 adej=4.6e-15 psej=3.38e-07 pdej=3.38e-07 $ 5 fins, 2-high: p:n 5:4 against Ion 24.5/29.5 uA a fin at ss_hot keeps lone ones and zeros within 2 ps
Mpab n a a_p vdd pmos_lvt l=20n nfin=5 asej=4.6e-15 adej=4.6e-15 psej=3.38e-07 pdej=3.38e-07 $ 5 fins, 2-high: p:n 5:4 against Ion 24.5/29.5 uA a fin at ss_hot keeps lone ones and zeros within 2 ps
Mnab n a a_n vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins, 2-high: 12 fins of output inverter on n, clk8 to out 25 ps at ss_hot
Mnaa a_n s vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins, 2-high: 12 fins of output inverter on n, clk8 to out 25 ps at ss_hot
Cw_a_p a_p vss {0.15f*cp_scale*wire_scale}
Cw_a_n a_n vss {0.15f*cp_scale*wire_scale}
Mpba b_p s vdd vdd pmos_lvt l=20n nfin=5 asej=4.6e-15 adej=4.6e-15 psej=3.38e-07 pdej=3.38e-07 $ 5 fins, 2-high: p:n 5:4 against Ion 24.5/29.5 uA a fin at ss_hot keeps lone ones and zeros within 2 ps
Mpbb n b b_p vdd pmos_lvt l=20n nfin=5 asej=4.6e-15 adej=4.6e-15 psej=3.38e-07 pdej=3.38e-07 $ 5 fins, 2-high: p:n 5:4 against Ion 24.5/29.5 uA a fin at ss_hot keeps lone ones and zeros within 2 ps
Mnbb n b b_n vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins, 2-high: 12 fins of output inverter on n, clk8 to out 25 ps at ss_hot
Mnba b_n s_b vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins, 2-high: 12 fins of output inverter on n, clk8 to out 25 ps at ss_hot
Cw_b_p b_p vss {0.15f*cp_scale*wire_scale}
Cw_b_n b_n vss {0.15f*cp_scale*wire_scale}
Mpo y n vdd vdd pmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: 9 fins of pulse_drv, fanout 0.75, 5 ps at ss_hot
Mno y n vss vss nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: 9 fins of pulse_drv, fanout 0.75, 5 ps at ss_hot
Cw_n n vss {0.15f*cp_scale*wire_scale}
.ends

