.subckt ser_tree d0 d1 d2 d3 d4 d5 d6 d7 clk2 clk2_b clk4 clk4_b even odd vdd vss

* BYTE CAPTURE ON THE RISING EDGE OF CLK2
Xr0 d0 clk2 clk2_b r0 vdd vss ser_tree_flop
Xr1 d1 clk2 clk2_b r1 vdd vss ser_tree_flop
Xr2 d2 clk2 clk2_b r2 vdd vss ser_tree_flop
Xr3 d3 clk2 clk2_b r3 vdd vss ser_tree_flop
Xr4 d4 clk2 clk2_b r4 vdd vss ser_tree_flop
Xr5 d5 clk2 clk2_b r5 vdd vss ser_tree_flop
Xr6 d6 clk2 clk2_b r6 vdd vss ser_tree_flop
Xr7 d7 clk2 clk2_b r7 vdd vss ser_tree_flop

* 8:4 SELECT AT 2 GHZ
* The later bit of each pair waits half a cycle in a latch, so each input of a select
* settles while the other one is passed.
Xl4 r4 clk2_b clk2 l4 vdd vss ser_tree_latch
Xs0 l4 r0 clk2 clk2_b s0 vdd vss ser_tree_sel
Xl6 r6 clk2_b clk2 l6 vdd vss ser_tree_latch
Xs1 l6 r2 clk2 clk2_b s1 vdd vss ser_tree_sel
Xl5 r5 clk2_b clk2 l5 vdd vss ser_tree_latch
Xs2 l5 r1 clk2 clk2_b s2 vdd vss ser_tree_sel
Xl7 r7 clk2_b clk2 l7 vdd vss ser_tree_latch
Xs3 l7 r3 clk2 clk2_b s3 vdd vss ser_tree_sel

* 4:2 SELECT AT 4 GHZ
* The 4 GHz flops take the falling edge of clk4. Each 4 Gb/s stream changes a divider
* and a select delay after a falling edge of clk4, too close to the next rising edge.
Xt0 s0 clk4_b clk4 t0 vdd vss ser_tree_flop
Xt1 s1 clk4_b clk4 t1 vdd vss ser_tree_flop
Xt2 s2 clk4_b clk4 t2 vdd vss ser_tree_flop
Xt3 s3 clk4_b clk4 t3 vdd vss ser_tree_flop
Xu1 t1 clk4 clk4_b u1 vdd vss ser_tree_latch
Xu3 t3 clk4 clk4_b u3 vdd vss ser_tree_latch
Xeven t0 u1 clk4 clk4_b even vdd vss ser_tree_sel
Xodd t2 u3 clk4 clk4_b odd vdd vss ser_tree_sel

* WIRE LOADS
Cw_r0 r0 vss {0.15f*cp_scale*wire_scale}
Cw_r1 r1 vss {0.15f*cp_scale*wire_scale}
Cw_r2 r2 vss {0.15f*cp_scale*wire_scale}
Cw_r3 r3 vss {0.15f*cp_scale*wire_scale}
Cw_r4 r4 vss {0.15f*cp_scale*wire_scale}
Cw_r5 r5 vss {0.15f*cp_scale*wire_scale}
Cw_r6 r6 vss {0.15f*cp_scale*wire_scale}
Cw_r7 r7 vss {0.15f*cp_scale*wire_scale}
Cw_l4 l4 vss {0.15f*cp_scale*wire_scale}
Cw_l6 l6 vss {0.15f*cp_scale*wire_scale}
Cw_l5 l5 vss {0.15f*cp_scale*wire_scale}
Cw_l7 l7 vss {0.15f*cp_scale*wire_scale}
Cw_s0 s0 vss {0.15f*cp_scale*wire_scale}
Cw_s1 s1 vss {0.15f*cp_scale*wire_scale}
Cw_s2 s2 vss {0.15f*cp_scale*wire_scale}
Cw_s3 s3 vss {0.15f*cp_scale*wire_scale}
Cw_t0 t0 vss {0.15f*cp_scale*wire_scale}
Cw_t1 t1 vss {0.15f*cp_scale*wire_scale}
Cw_t2 t2 vss {0.15f*cp_scale*wire_scale}
Cw_t3 t3 vss {0.15f*cp_scale*wire_scale}
Cw_u1 u1 vss {0.15f*cp_scale*wire_scale}
Cw_u3 u3 vss {0.15f*cp_scale*wire_scale}
Cw_even even vss {0.15f*cp_scale*wire_scale}
Cw_odd odd vss {0.15f*cp_scale*wire_scale}
.ends

.subckt ser_tree_latch d en en_b q vdd vss
Mpwa w_p d vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin, 2-high: d to q in 1.4 FO4, 21 ps at ss_hot
Mpwb x en_b w_p vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin, 2-high: d to q in 1.4 FO4, 21 ps at ss_hot
Mnwb x en w_n vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin, 2-high: d to q in 1.4 FO4, 21 ps at ss_hot
Mnwa w_n d vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin, 2-high: d to q in 1.4 FO4, 21 ps at ss_hot
Cw_w_p w_p vss {0.15f*cp_scale*wire_scale}
Cw_w_n w_n vss {0.15f*cp_scale*wire_scale}
Mpo q x vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: 4 fins of load, fanout 2
Mno q x vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: 4 fins of load, fanout 2
Mpka k_p q vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: keeper, off while open
Mpkb x en k_p vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: keeper, off while open
Mnkb x en_b k_n vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: keeper, off while open
Mnka k_n q vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: keeper, off while open
Cw_k_p k_p vss {0.15f*cp_scale*wire_scale}
Cw_k_n k_n vss {0.15f*cp_scale*wire_scale}
Cw_x x vss {0.15f*cp_scale*wire_scale}
.ends

.subckt ser_tree_flop d clk clk_b q vdd vss
* master open while clk is low, slave while high
Xm d clk_b clk m vdd vss ser_tree_latch
Xs m clk clk_b q vdd vss ser_tree_latch
Cw_m m vss {0.15f*cp_scale*wire_scale}
.ends

.subckt ser_tree_sel a b s s_b y vdd vss
* Clock devices at the rails, data devices at n, as in hr_mux_sel. With the data
* devices at the rails the first edge after a run came 14 to 19 ps late at ss_hot.
Mpaa a_p s_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins, 2-high: clk4 to even in 21 to 25 ps at tt, 40 to 50 ps at ss_hot with doubled wire loads
Mpab n a a_p vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins, 2-high: clk4 to even in 21 to 25 ps at tt, 40 to 50 ps at ss_hot with doubled wire loads
Mnab n a a_n vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins, 2-high: as the p stack, 8 fins of drain and 4 of gate on n
Mnaa a_n s vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins, 2-high: as the p stack, 8 fins of drain and 4 of gate on n
Cw_a_p a_p vss {0.15f*cp_scale*wire_scale}
Cw_a_n a_n vss {0.15f*cp_scale*wire_scale}
Mpba b_p s vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins, 2-high: clk4 to even in 21 to 25 ps at tt, 40 to 50 ps at ss_hot with doubled wire loads
Mpbb n b b_p vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins, 2-high: clk4 to even in 21 to 25 ps at tt, 40 to 50 ps at ss_hot with doubled wire loads
Mnbb n b b_n vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins, 2-high: as the p stack, 8 fins of drain and 4 of gate on n
Mnba b_n s_b vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins, 2-high: as the p stack, 8 fins of drain and 4 of gate on n
Cw_b_p b_p vss {0.15f*cp_scale*wire_scale}
Cw_b_n b_n vss {0.15f*cp_scale*wire_scale}
Mpo y n vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: one 2-fin flop input, 5 ps at ss_hot
Mno y n vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: one 2-fin flop input, 5 ps at ss_hot
Cw_n n vss {0.15f*cp_scale*wire_scale}
.ends

