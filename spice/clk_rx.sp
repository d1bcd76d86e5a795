.subckt clk_rx inp inn clk clk_b vdd vss route_um=760 load_ff=20
* SELF-BIASED REPLICA
Mrp vref vref vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: p:n 1:1 as the input, vref 0.34 V at tt
Mrn vref vref vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins at 5.1 uA/fin: 10 uA, about 3.8 kohm at tt
Mrc vss vref vss vss nmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: 0.33 fF on vref, Cgg 0.041 fF/fin at 0.35 V, tt
Cw_vref vref vss {0.15f*cp_scale*wire_scale}
* 1.1 kohm against the 0.8 to 1 pF line gives about 1 ns
Rbp inp vref {1.1k*r_scale}
Rbn inn vref {1.1k*r_scale}

* RESTORING CHAIN
Ma1p a1 inp vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: trips at vref, gm/ID 11.7 at tt
Ma1n a1 inp vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins at 5.1 uA/fin: 20 uA, gm/ID 14.5 at tt
Mb1p b1 inn vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: trips at vref, gm/ID 11.7 at tt
Mb1n b1 inn vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins at 5.1 uA/fin: 20 uA, gm/ID 14.5 at tt
Cw_a1 a1 vss {0.15f*cp_scale*wire_scale}
Cw_b1 b1 vss {0.15f*cp_scale*wire_scale}
Ma2p a2 a1 vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: fanout 3.5 onto 28 fins, 14 ps at ss_hot
Ma2n a2 a1 vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: fanout 3.5 onto 28 fins, 14 ps at ss_hot
Mb2p b2 b1 vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: fanout 3.5 onto 28 fins, 14 ps at ss_hot
Mb2n b2 b1 vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: fanout 3.5 onto 28 fins, 14 ps at ss_hot
Cw_a2 a2 vss {0.15f*cp_scale*wire_scale}
Cw_b2 b2 vss {0.15f*cp_scale*wire_scale}
Mxa2p b2 a2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: half the leg, 49 of 98 uA at ss_hot
Mxa2n b2 a2 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: half the leg, 59 of 118 uA at ss_hot
Mxb2p a2 b2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: half the leg, 49 of 98 uA at ss_hot
Mxb2n a2 b2 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: half the leg, 59 of 118 uA at ss_hot
Ma3p a3 a2 vdd vdd pmos_lvt l=20n nfin=12 asej=1.104e-14 adej=1.104e-14 psej=7.16e-07 pdej=7.16e-07 $ 12 fins: fanout 2.7 onto 64 fins, 11 ps at ss_hot
Ma3n a3 a2 vss vss nmos_lvt l=20n nfin=12 asej=1.104e-14 adej=1.104e-14 psej=7.16e-07 pdej=7.16e-07 $ 12 fins: fanout 2.7 onto 64 fins, 11 ps at ss_hot
Mb3p b3 b2 vdd vdd pmos_lvt l=20n nfin=12 asej=1.104e-14 adej=1.104e-14 psej=7.16e-07 pdej=7.16e-07 $ 12 fins: fanout 2.7 onto 64 fins, 11 ps at ss_hot
Mb3n b3 b2 vss vss nmos_lvt l=20n nfin=12 asej=1.104e-14 adej=1.104e-14 psej=7.16e-07 pdej=7.16e-07 $ 12 fins: fanout 2.7 onto 64 fins, 11 ps at ss_hot
Cw_a3 a3 vss {0.15f*cp_scale*wire_scale}
Cw_b3 b3 vss {0.15f*cp_scale*wire_scale}
Ma4p a4 a3 vdd vdd pmos_lvt l=20n nfin=32 asej=2.944e-14 adej=2.944e-14 psej=1.796e-06 pdej=1.796e-06 $ 32 fins: fanout 3.25 onto 208 fins, 13 ps at ss_hot
Ma4n a4 a3 vss vss nmos_lvt l=20n nfin=32 asej=2.944e-14 adej=2.944e-14 psej=1.796e-06 pdej=1.796e-06 $ 32 fins: fanout 3.25 onto 208 fins, 13 ps at ss_hot
Mb4p b4 b3 vdd vdd pmos_lvt l=20n nfin=32 asej=2.944e-14 adej=2.944e-14 psej=1.796e-06 pdej=1.796e-06 $ 32 fins: fanout 3.25 onto 208 fins, 13 ps at ss_hot
Mb4n b4 b3 vss vss nmos_lvt l=20n nfin=32 asej=2.944e-14 adej=2.944e-14 psej=1.796e-06 pdej=1.796e-06 $ 32 fins: fanout 3.25 onto 208 fins, 13 ps at ss_hot
Cw_a4 a4 vss {0.15f*cp_scale*wire_scale}
Cw_b4 b4 vss {0.15f*cp_scale*wire_scale}
Mxa4p b4 a4 vdd vdd pmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: 1/4 of the leg, 196 of 785 uA at ss_hot
Mxa4n b4 a4 vss vss nmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: 1/4 of the leg, 236 of 944 uA at ss_hot
Mxb4p a4 b4 vdd vdd pmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: 1/4 of the leg, 196 of 785 uA at ss_hot
Mxb4n a4 b4 vss vss nmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: 1/4 of the leg, 236 of 944 uA at ss_hot
Ma5p clk_b a4 vdd vdd pmos_lvt l=20n nfin=96 asej=8.832e-14 adej=8.832e-14 psej=5.252e-06 pdej=5.252e-06 $ 96 fins: 172 fF spine rises in 34 ps at ss_hot
Ma5n clk_b a4 vss vss nmos_lvt l=20n nfin=96 asej=8.832e-14 adej=8.832e-14 psej=5.252e-06 pdej=5.252e-06 $ 96 fins: 172 fF spine falls in 27 ps at ss_hot
Mb5p clk b4 vdd vdd pmos_lvt l=20n nfin=96 asej=8.832e-14 adej=8.832e-14 psej=5.252e-06 pdej=5.252e-06 $ 96 fins: 172 fF spine rises in 34 ps at ss_hot
Mb5n clk b4 vss vss nmos_lvt l=20n nfin=96 asej=8.832e-14 adej=8.832e-14 psej=5.252e-06 pdej=5.252e-06 $ 96 fins: 172 fF spine falls in 27 ps at ss_hot
Cw_clk clk vss {(0.15f+0.2f*route_um+1f*load_ff)*cp_scale*wire_scale}
Cw_clk_b clk_b vss {(0.15f+0.2f*route_um+1f*load_ff)*cp_scale*wire_scale}
.ends clk_rx
