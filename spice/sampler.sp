.subckt sampler d clk q q_b vdd vss

* DATA AND COMPLEMENT
* The true input passes a gate that is always on, so it arrives with the delay of the
* complement inverter and the two edges of d are sampled within 4 ps of each other.
Mdn d_b d vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: complement inverter, FO4 11 ps at tt
Mdp d_b d vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: complement inverter, FO4 11 ps at tt
Mtn d_t vdd d vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: pass gate, matches the inverter delay
Mtp d_t vss d vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: pass gate, matches the inverter delay

* STRONGARM
Mtail tail clk vss vss nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: decides 13 ps after clk at tt
Min x1 d_t tail vss nmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: input pair, 38 uA/fin at full swing
Mip x2 d_b tail vss nmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: input pair, 38 uA/fin at full swing
Mln set_b reset_b x1 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: regeneration into 1.5 fF
Mrn reset_b set_b x2 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: regeneration into 1.5 fF
Mlp set_b reset_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: regeneration into 1.5 fF
Mrp reset_b set_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: regeneration into 1.5 fF
Mps set_b clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: precharge within half a cycle
Mpr reset_b clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: precharge within half a cycle
Mpx1 x1 clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: clears the tail side between samples
Mpx2 x2 clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: clears the tail side between samples

* OUTPUT LATCH
* Each output is pulled up by its own side and down by the other side, so q and q_b
* switch together. The keepers are cut off while the latch is written.
Msn s set_b vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: drives the pull-down of q_b
Msp s set_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: drives the pull-down of q_b
Mrn2 r reset_b vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: drives the pull-down of q
Mrp2 r reset_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: drives the pull-down of q
Mqu q set_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: clk-to-q 25 ps at tt into the demux
Mqd q r vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: clk-to-q 25 ps at tt into the demux
Mbu q_b reset_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: clk-to-q 25 ps at tt into the demux
Mbd q_b s vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: clk-to-q 25 ps at tt into the demux
Mkqn q q_b kqn vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: keeper
Mkqns kqn set_b vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: keeper cut-off
Mkqp q q_b kqp vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: keeper
Mkqps kqp r vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: keeper cut-off
Mkbn q_b q kbn vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: keeper
Mkbns kbn reset_b vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: keeper cut-off
Mkbp q_b q kbp vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: keeper
Mkbps kbp s vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: keeper cut-off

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
