.subckt pulse_drv in pad vdd vss

* DRIVER CHAIN
Mpa a in vdd vdd pmos_lvt l=20n nfin=5 asej=4.6e-15 adej=4.6e-15 psej=3.38e-07 pdej=3.38e-07 $ 5 fins: p:n 5:4, 0.54 fF of gate on the mux output
Mna a in vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: fanout 3 onto 27 fins, 12 ps at ss_hot
Mpb b a vdd vdd pmos_lvt l=20n nfin=15 asej=1.38e-14 adej=1.38e-14 psej=8.78e-07 pdej=8.78e-07 $ 15 fins: p:n 5:4, Ion 368/354 uA at ss_hot
Mnb b a vss vss nmos_lvt l=20n nfin=12 asej=1.104e-14 adej=1.104e-14 psej=7.16e-07 pdej=7.16e-07 $ 12 fins: fanout 1.7 onto 47 fins, 8 ps at ss_hot
Mpc c b vdd vdd pmos_lvt l=20n nfin=26 asej=2.392e-14 adej=2.392e-14 psej=1.472e-06 pdej=1.472e-06 $ 26 fins: p:n 5:4, Ion 638/620 uA at ss_hot
Mnc c b vss vss nmos_lvt l=20n nfin=21 asej=1.932e-14 adej=1.932e-14 psej=1.202e-06 pdej=1.202e-06 $ 21 fins: fanout 3.1 onto 144 fins, 12 ps at ss_hot
Mpd d c vdd vdd pmos_lvt l=20n nfin=80 asej=7.36e-14 adej=7.36e-14 psej=4.388e-06 pdej=4.388e-06 $ 80 fins: p:n 5:4, Ion 2.0/1.9 mA at ss_hot
Mnd d c vss vss nmos_lvt l=20n nfin=64 asej=5.888e-14 adej=5.888e-14 psej=3.524e-06 pdej=3.524e-06 $ 64 fins: 1.9 mA at ss_hot, 4.1 mA at ff_cold, into Rd and Cc

* DAMPING AND COUPLING
* The resistor damps the trace resonance near 12 GHz between the two pads.
Rd d e {100*r_scale}
Cc e pad {220f*cc_scale}

* WIRE LOADS
Cw_a a vss {0.15f*cp_scale*wire_scale}
Cw_b b vss {0.15f*cp_scale*wire_scale}
Cw_c c vss {0.15f*cp_scale*wire_scale}
Cw_d d vss {0.15f*cp_scale*wire_scale}
Cw_e e vss {0.15f*cp_scale*wire_scale}
Cw_pad pad vss {0.2f*20*cp_scale*wire_scale}
.ends
