.subckt pulse_drv in pad vdd vss

* DRIVER CHAIN
Mpa a in vdd vdd pmos_lvt l=20n nfin=5 asej=4.6e-15 adej=4.6e-15 psej=3.38e-07 pdej=3.38e-07 $ 5 fins: p:n 5:4, 0.54 fF of gate on the mux output
Mna a in vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: fanout 4.2 onto 38 fins, 14 ps at ss_hot
Mpb b a vdd vdd pmos_lvt l=20n nfin=21 asej=1.932e-14 adej=1.932e-14 psej=1.202e-06 pdej=1.202e-06 $ 21 fins: p:n 5:4, Ion 515/500 uA at ss_hot
Mnb b a vss vss nmos_lvt l=20n nfin=17 asej=1.564e-14 adej=1.564e-14 psej=9.86e-07 pdej=9.86e-07 $ 17 fins: fanout 2.5 onto 94 fins, 10 ps at ss_hot
Mpc c b vdd vdd pmos_lvt l=20n nfin=52 asej=4.784e-14 adej=4.784e-14 psej=2.876e-06 pdej=2.876e-06 $ 52 fins: p:n 5:4, Ion 1.28/1.24 mA at ss_hot
Mnc c b vss vss nmos_lvt l=20n nfin=42 asej=3.864e-14 adej=3.864e-14 psej=2.336e-06 pdej=2.336e-06 $ 42 fins: fanout 3.1 onto 288 fins, 12 ps at ss_hot
Mpd d c vdd vdd pmos_lvt l=20n nfin=160 asej=1.472e-13 adej=1.472e-13 psej=8.708e-06 pdej=8.708e-06 $ 160 fins: p:n 5:4, Ion 4.0/3.8 mA at ss_hot; halves the step's rise at ss_hot against 80 fins (pulse bench edge spread 39.5 to 16.4 ps)
Mnd d c vss vss nmos_lvt l=20n nfin=128 asej=1.178e-13 adej=1.178e-13 psej=6.98e-06 pdej=6.98e-06 $ 128 fins: 3.8 mA at ss_hot, 8.2 mA at ff_cold, into Rd and Cc

* DAMPING AND COUPLING
* The resistor damps the trace resonance near 12 GHz between the two pads. With the
* doubled output stage, 130 ohm keeps the rebound at 7.3 mV at ff_cold (9 allowed);
* 100 ohm rang to 21 mV there and 170 ohm gave back most of the faster step.
Rd d e {130*r_scale}
Cc e pad {220f*cc_scale}

* WIRE LOADS
Cw_a a vss {0.15f*cp_scale*wire_scale}
Cw_b b vss {0.15f*cp_scale*wire_scale}
Cw_c c vss {0.15f*cp_scale*wire_scale}
Cw_d d vss {0.15f*cp_scale*wire_scale}
Cw_e e vss {0.15f*cp_scale*wire_scale}
Cw_pad pad vss {0.2f*20*cp_scale*wire_scale}
.ends
