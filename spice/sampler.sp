.subckt sampler d clk q q_b vdd vss

* DATA AND COMPLEMENT
* The true input passes a gate that is always on, so it arrives with the delay of the
* complement inverter and the two edges of d are sampled within 4 ps of each other.
Mdn d_b d vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 3-fin input gate, fanout 0.75, FO4 15.3 ps at ss_hot
Mdp d_b d vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 3-fin input gate, fanout 0.75, FO4 15.3 ps at ss_hot
Mtn d_t vdd d vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins as the inverter, so d_t tracks d_b
Mtp d_t vss d vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins as the inverter, so d_t tracks d_b

* STRONGARM
Mtail tail clk vss vss nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: 177 uA at ss_hot, Ion 29.5 uA/fin
Min x1 d_t tail vss nmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: half the tail, 89 uA a side at ss_hot
Mip x2 d_b tail vss nmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: half the tail, 89 uA a side at ss_hot
Mln set_b reset_b x1 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 11 gate fins a side, fanout 2.8, FO4 15.3 ps at ss_hot
Mrn reset_b set_b x2 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 11 gate fins a side, fanout 2.8, FO4 15.3 ps at ss_hot
Mlp set_b reset_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 11 gate fins a side, fanout 2.8, FO4 15.3 ps at ss_hot
Mrp reset_b set_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 11 gate fins a side, fanout 2.8, FO4 15.3 ps at ss_hot
Mps set_b clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: 24.5 uA at ss_hot lifts 0.8 fF in 22 ps of 62.5
Mpr reset_b clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: 24.5 uA at ss_hot lifts 0.8 fF in 22 ps of 62.5
Mpx1 x1 clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: x1 holds junctions and 0.17 fF, Ion 24.5 uA at ss_hot
Mpx2 x2 clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: x2 holds junctions and 0.17 fF, Ion 24.5 uA at ss_hot

* OUTPUT LATCH
* Each output is pulled up by its own side and down by the other side, so q and q_b
* switch together. The keepers are cut off while the latch is written.
Msn s set_b vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 3 gate fins on s, fanout 0.75, FO4 15.3 ps at ss_hot
Msp s set_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 3 gate fins on s, fanout 0.75, FO4 15.3 ps at ss_hot
Mrn2 r reset_b vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 3 gate fins on r, fanout 0.75, FO4 15.3 ps at ss_hot
Mrp2 r reset_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 3 gate fins on r, fanout 0.75, FO4 15.3 ps at ss_hot
Mqu q set_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: up to 10 gate fins (odd), fanout 2.5, FO4 15.3 ps at ss_hot
Mqd q r vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: up to 10 gate fins (odd), fanout 2.5, FO4 15.3 ps at ss_hot
Mbu q_b reset_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins as q, so q and q_b switch together
Mbd q_b s vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins as q, so q and q_b switch together
Mkqn q q_b kqn vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: Ion 29.5 against 59 uA of Mqd at ss_hot
Mkqns kqn set_b vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: in series with its keeper, cut while written
Mkqp q q_b kqp vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: Ion 24.5 against 49 uA of Mqu at ss_hot
Mkqps kqp r vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: in series with its keeper, cut while written
Mkbn q_b q kbn vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: Ion 29.5 against 59 uA of Mbd at ss_hot
Mkbns kbn reset_b vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: in series with its keeper, cut while written
Mkbp q_b q kbp vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: Ion 24.5 against 49 uA of Mbu at ss_hot
Mkbps kbp s vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: in series with its keeper, cut while written

* WIRE LOADS
Cw_d_b d_b vss {0.15f*cp_scale*wire_scale}
Cw_d_t d_t vss {0.15f*cp_scale*wire_scale}
Cw_tail tail vss {0.15f*cp_scale*wire_scale}
Cw_x1 x1 vss {0.15f*cp_scale*wire_scale}
Cw_x2 x2 vss {0.15f*cp_scale*wire_scale}
Cw_set_b set_b vss {0.15f*cp_scale*wire_scale}
Cw_reset_b reset_b vss {0.15f*cp_scale*wire_scale}
Cw_s s vss {0.15f*cp_scale*wire_scale}
Cw_r r vss {0.15f*cp_scale*wire_scale}
Cw_kqn kqn vss {0.15f*cp_scale*wire_scale}
Cw_kqp kqp vss {0.15f*cp_scale*wire_scale}
Cw_kbn kbn vss {0.15f*cp_scale*wire_scale}
Cw_kbp kbp vss {0.15f*cp_scale*wire_scale}
Cw_q q vss {0.15f*cp_scale*wire_scale}
Cw_q_b q_b vss {0.15f*cp_scale*wire_scale}
.ends sampler
