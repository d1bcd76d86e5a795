.subckt clk_rx inp inn clk clk_b vdd vss route_um=760 load_ff=20
* INPUT BIAS
* Each pad is biased by feedback around its own input inverter, so the inverter's own
* offset never reaches the crossing and the pads settle in about 0.4 ns. The low
* resistance holds the 8 GHz gain near 3, which keeps the stage linear: a clipping first
* stage turns its offset into duty error (13 ps for one seed at ss_hot with 12 kohm).
Rfa a1 inp {4k*r_scale}
Rfb b1 inn {4k*r_scale}

* LINEAR INPUT STAGE
Ma1p a1 inp vdd vdd pmos_lvt l=20n nfin=24 asej=2.208e-14 adej=2.208e-14 psej=1.364e-06 pdej=1.364e-06 $ 24 fins: gm/ID 12 at the 0.33 V trip (ss_hot), gain of 3 at 8 GHz against 4 kohm
Ma1n a1 inp vss vss nmos_lvt l=20n nfin=24 asej=2.208e-14 adej=2.208e-14 psej=1.364e-06 pdej=1.364e-06 $ 24 fins at about 4 uA/fin at the trip (ss_hot): 100 uA, sigma 5.1 mV
Mb1p b1 inn vdd vdd pmos_lvt l=20n nfin=24 asej=2.208e-14 adej=2.208e-14 psej=1.364e-06 pdej=1.364e-06 $ 24 fins: gm/ID 12 at the 0.33 V trip (ss_hot), gain of 3 at 8 GHz against 4 kohm
Mb1n b1 inn vss vss nmos_lvt l=20n nfin=24 asej=2.208e-14 adej=2.208e-14 psej=1.364e-06 pdej=1.364e-06 $ 24 fins at about 4 uA/fin at the trip (ss_hot): 100 uA, sigma 5.1 mV
Cw_a1 a1 vss {0.15f*cp_scale*wire_scale}
Cw_b1 b1 vss {0.15f*cp_scale*wire_scale}

* RESTORING CHAIN
Ma2p a2 a1 vdd vdd pmos_lvt l=20n nfin=12 asej=1.104e-14 adej=1.104e-14 psej=7.16e-07 pdej=7.16e-07 $ 12 fins: half the input stage, Cgg 0.040 fF/fin at 0.35 V (ss_hot) keeps a1's load small
Ma2n a2 a1 vss vss nmos_lvt l=20n nfin=12 asej=1.104e-14 adej=1.104e-14 psej=7.16e-07 pdej=7.16e-07 $ 12 fins: sigma 7.2 mV, divided by the input gain of 3
Mb2p b2 b1 vdd vdd pmos_lvt l=20n nfin=12 asej=1.104e-14 adej=1.104e-14 psej=7.16e-07 pdej=7.16e-07 $ 12 fins: half the input stage, Cgg 0.040 fF/fin at 0.35 V (ss_hot) keeps b1's load small
Mb2n b2 b1 vss vss nmos_lvt l=20n nfin=12 asej=1.104e-14 adej=1.104e-14 psej=7.16e-07 pdej=7.16e-07 $ 12 fins: sigma 7.2 mV, divided by the input gain of 3
Cw_a2 a2 vss {0.15f*cp_scale*wire_scale}
Cw_b2 b2 vss {0.15f*cp_scale*wire_scale}
Mxa2p b2 a2 vdd vdd pmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: half the leg, so the legs switch together at the differential crossing
Mxa2n b2 a2 vss vss nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: half the leg, 177 of 354 uA at ss_hot
Mxb2p a2 b2 vdd vdd pmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: half the leg, so the legs switch together at the differential crossing
Mxb2n a2 b2 vss vss nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: half the leg, 177 of 354 uA at ss_hot
Ma3p a3 a2 vdd vdd pmos_lvt l=20n nfin=28 asej=2.576e-14 adej=2.576e-14 psej=1.58e-06 pdej=1.58e-06 $ 28 fins: p:n 6:5 for the ss_hot on-currents (24.5 and 29.5 uA/fin)
Ma3n a3 a2 vss vss nmos_lvt l=20n nfin=23 asej=2.116e-14 adej=2.116e-14 psej=1.31e-06 pdej=1.31e-06 $ 23 fins: fanout 3.5 onto 176 fins, about 1 FO4 (11 ps at tt)
Mb3p b3 b2 vdd vdd pmos_lvt l=20n nfin=28 asej=2.576e-14 adej=2.576e-14 psej=1.58e-06 pdej=1.58e-06 $ 28 fins: p:n 6:5 for the ss_hot on-currents (24.5 and 29.5 uA/fin)
Mb3n b3 b2 vss vss nmos_lvt l=20n nfin=23 asej=2.116e-14 adej=2.116e-14 psej=1.31e-06 pdej=1.31e-06 $ 23 fins: fanout 3.5 onto 176 fins, about 1 FO4 (11 ps at tt)
Cw_a3 a3 vss {0.15f*cp_scale*wire_scale}
Cw_b3 b3 vss {0.15f*cp_scale*wire_scale}
Ma4p a4 a3 vdd vdd pmos_lvt l=20n nfin=96 asej=8.832e-14 adej=8.832e-14 psej=5.252e-06 pdej=5.252e-06 $ 96 fins: fanout 3.7 onto 352 output fins, p:n 6:5
Ma4n a4 a3 vss vss nmos_lvt l=20n nfin=80 asej=7.36e-14 adej=7.36e-14 psej=4.388e-06 pdej=4.388e-06 $ 80 fins: 2.4 mA at ss_hot into about 18 fF of output gate
Mb4p b4 b3 vdd vdd pmos_lvt l=20n nfin=96 asej=8.832e-14 adej=8.832e-14 psej=5.252e-06 pdej=5.252e-06 $ 96 fins: fanout 3.7 onto 352 output fins, p:n 6:5
Mb4n b4 b3 vss vss nmos_lvt l=20n nfin=80 asej=7.36e-14 adej=7.36e-14 psej=4.388e-06 pdej=4.388e-06 $ 80 fins: 2.4 mA at ss_hot into about 18 fF of output gate
Cw_a4 a4 vss {0.15f*cp_scale*wire_scale}
Cw_b4 b4 vss {0.15f*cp_scale*wire_scale}
Mxa4p b4 a4 vdd vdd pmos_lvt l=20n nfin=24 asej=2.208e-14 adej=2.208e-14 psej=1.364e-06 pdej=1.364e-06 $ 24 fins: 1/4 of the leg, ties the output legs without slowing them
Mxa4n b4 a4 vss vss nmos_lvt l=20n nfin=20 asej=1.84e-14 adej=1.84e-14 psej=1.148e-06 pdej=1.148e-06 $ 20 fins: 1/4 of the leg, 590 of 2360 uA at ss_hot
Mxb4p a4 b4 vdd vdd pmos_lvt l=20n nfin=24 asej=2.208e-14 adej=2.208e-14 psej=1.364e-06 pdej=1.364e-06 $ 24 fins: 1/4 of the leg, ties the output legs without slowing them
Mxb4n a4 b4 vss vss nmos_lvt l=20n nfin=20 asej=1.84e-14 adej=1.84e-14 psej=1.148e-06 pdej=1.148e-06 $ 20 fins: 1/4 of the leg, 590 of 2360 uA at ss_hot

* SPINE DRIVERS
* 96 fins gave only 0.02 to 0.47 V on the spine at ss_hot, so the drivers are doubled.
Ma5p clk_b a4 vdd vdd pmos_lvt l=20n nfin=192 asej=1.766e-13 adej=1.766e-13 psej=1.044e-05 pdej=1.044e-05 $ 192 fins: 4.7 mA at ss_hot (24.5 uA/fin) into 198 fF, 0.65 V swing at ss_hot
Ma5n clk_b a4 vss vss nmos_lvt l=20n nfin=160 asej=1.472e-13 adej=1.472e-13 psej=8.708e-06 pdej=8.708e-06 $ 160 fins: 4.7 mA at ss_hot (29.5 uA/fin), matched to the rise
Mb5p clk b4 vdd vdd pmos_lvt l=20n nfin=192 asej=1.766e-13 adej=1.766e-13 psej=1.044e-05 pdej=1.044e-05 $ 192 fins: 4.7 mA at ss_hot (24.5 uA/fin) into 198 fF, 0.65 V swing at ss_hot
Mb5n clk b4 vss vss nmos_lvt l=20n nfin=160 asej=1.472e-13 adej=1.472e-13 psej=8.708e-06 pdej=8.708e-06 $ 160 fins: 4.7 mA at ss_hot (29.5 uA/fin), matched to the rise
Cw_clk clk vss {(0.15f+0.2f*route_um+1f*load_ff)*cp_scale*wire_scale}
Cw_clk_b clk_b vss {(0.15f+0.2f*route_um+1f*load_ff)*cp_scale*wire_scale}
.ends clk_rx
