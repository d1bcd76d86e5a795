.subckt hr_mux even odd clk8 clk8_b out vdd vss

* LOCAL CLOCKS
* Every latch and the select run on copies of the spine delayed by six stages (86 ps
* at ss_hot with doubled wire loads, 30 ps at ff_cold). The retiming flops take their
* edge one stage after a falling edge of lc, so it moves over corners with the divider
* and select delay ahead of even and odd, which reach the flops 139 to 149 ps after a
* falling edge of clk8 at ss_hot with doubled wire loads and 55 to 57 ps at ff_cold.
* The clock lane's copies of this block give the forwarded clock the same delay.
Mpc1 c1 clk8 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fanout 1 and its wire, 14 ps at ss_hot with doubled wire loads
Mnc1 c1 clk8 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fanout 1 and its wire, 14 ps at ss_hot with doubled wire loads
Mpc2 c2 c1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fanout 1 and its wire, 14 ps at ss_hot with doubled wire loads
Mnc2 c2 c1 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fanout 1 and its wire, 14 ps at ss_hot with doubled wire loads
Mpc3 c3 c2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fanout 1 and its wire, 14 ps at ss_hot with doubled wire loads
Mnc3 c3 c2 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fanout 1 and its wire, 14 ps at ss_hot with doubled wire loads
Mpc4 c4 c3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fanout 2 onto the next stage
Mnc4 c4 c3 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fanout 2 onto the next stage
Mpc5 c5 c4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: fanout 2 onto the last stage
Mnc5 c5 c4 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: fanout 2 onto the last stage
Mpc6 lc c5 vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: 24 fins of select, latch and retiming clocks, fanout 3
Mnc6 lc c5 vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: 24 fins of select, latch and retiming clocks, fanout 3
Mpk1 k1 clk8_b vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fanout 1 and its wire, 14 ps at ss_hot with doubled wire loads
Mnk1 k1 clk8_b vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fanout 1 and its wire, 14 ps at ss_hot with doubled wire loads
Mpk2 k2 k1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fanout 1 and its wire, 14 ps at ss_hot with doubled wire loads
Mnk2 k2 k1 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fanout 1 and its wire, 14 ps at ss_hot with doubled wire loads
Mpk3 k3 k2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fanout 1 and its wire, 14 ps at ss_hot with doubled wire loads
Mnk3 k3 k2 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fanout 1 and its wire, 14 ps at ss_hot with doubled wire loads
Mpk4 k4 k3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fanout 2 onto the next stage
Mnk4 k4 k3 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fanout 2 onto the next stage
Mpk5 k5 k4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: fanout 2 onto the last stage
Mnk5 k5 k4 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: fanout 2 onto the last stage
Mpk6 lc_b k5 vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: 24 fins of select, latch and retiming clocks, fanout 3
Mnk6 lc_b k5 vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: 24 fins of select, latch and retiming clocks, fanout 3
Mpd ckd lc vdd vdd pmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: 12 fins of flop clock, fanout 2
Mnd ckd lc vss vss nmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: 12 fins of flop clock, fanout 2
Mpb ckd_b lc_b vdd vdd pmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: 12 fins of flop clock, fanout 2
Mnb ckd_b lc_b vss vss nmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: 12 fins of flop clock, fanout 2

* RETIMING
* The flop outputs change 29 to 35 ps after ckd at ss_hot with doubled wire loads,
* while lc is low. A latch open while lc is high holds each bit through the half that
* selects it.
Xe even ckd ckd_b ea vdd vss hr_mux_flop
Xo odd ckd ckd_b oa vdd vss hr_mux_flop
Xeh ea lc lc_b e vdd vss hr_mux_latch
Xoh oa lc lc_b o vdd vss hr_mux_latch
Xh o lc_b lc h vdd vss hr_mux_latch

* 2:1 SELECT AT 8 GHZ
Xsel h e lc lc_b out vdd vss hr_mux_sel

* WIRE LOADS
Cw_c1 c1 vss {0.15f*cp_scale*wire_scale}
Cw_c2 c2 vss {0.15f*cp_scale*wire_scale}
Cw_c3 c3 vss {0.15f*cp_scale*wire_scale}
Cw_c4 c4 vss {0.15f*cp_scale*wire_scale}
Cw_c5 c5 vss {0.15f*cp_scale*wire_scale}
Cw_lc lc vss {0.15f*cp_scale*wire_scale}
Cw_k1 k1 vss {0.15f*cp_scale*wire_scale}
Cw_k2 k2 vss {0.15f*cp_scale*wire_scale}
Cw_k3 k3 vss {0.15f*cp_scale*wire_scale}
Cw_k4 k4 vss {0.15f*cp_scale*wire_scale}
Cw_k5 k5 vss {0.15f*cp_scale*wire_scale}
Cw_lc_b lc_b vss {0.15f*cp_scale*wire_scale}
Cw_ckd ckd vss {0.15f*cp_scale*wire_scale}
Cw_ckd_b ckd_b vss {0.15f*cp_scale*wire_scale}
Cw_ea ea vss {0.15f*cp_scale*wire_scale}
Cw_oa oa vss {0.15f*cp_scale*wire_scale}
Cw_e e vss {0.15f*cp_scale*wire_scale}
Cw_o o vss {0.15f*cp_scale*wire_scale}
Cw_h h vss {0.15f*cp_scale*wire_scale}
Cw_out out vss {0.15f*cp_scale*wire_scale}
.ends

.subckt hr_mux_latch d en en_b q vdd vss
Mpwa w_p d vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins, 2-high: clock to q in 31 to 36 ps at ss_hot with doubled wire loads, where 1-fin latches on the spine clock lost lone bits
Mpwb x en_b w_p vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins, 2-high: clock to q in 31 to 36 ps at ss_hot with doubled wire loads, where 1-fin latches on the spine clock lost lone bits
Mnwb x en w_n vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins, 2-high: clock to q in 31 to 36 ps at ss_hot with doubled wire loads, where 1-fin latches on the spine clock lost lone bits
Mnwa w_n d vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins, 2-high: clock to q in 31 to 36 ps at ss_hot with doubled wire loads, where 1-fin latches on the spine clock lost lone bits
Cw_w_p w_p vss {0.15f*cp_scale*wire_scale}
Cw_w_n w_n vss {0.15f*cp_scale*wire_scale}
Mpo q x vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 6 to 11 fins of latch, keeper or select, fanout 1.5 to 2.8
Mno q x vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 6 to 11 fins of latch, keeper or select, fanout 1.5 to 2.8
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

