.subckt clk_in inp inn clk clk_b vdd vss route_um=720 load_ff=20

* INPUT INVERTERS
Mpa a_b inp vdd vdd pmos_lvt l=20n nfin=7 asej=6.44e-15 adej=6.44e-15 psej=4.46e-07 pdej=4.46e-07 $ 7 fins: p:n 7:4 trips at 0.36 V at tt, 0.35 V at ss_hot
Mna a_b inp vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: fanout 2.5 onto 28 fins, 11 ps at ss_hot
Mpb a inn vdd vdd pmos_lvt l=20n nfin=7 asej=6.44e-15 adej=6.44e-15 psej=4.46e-07 pdej=4.46e-07 $ 7 fins: p:n 7:4 trips at 0.36 V at tt, 0.35 V at ss_hot
Mnb a inn vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: fanout 2.5 onto 28 fins, 11 ps at ss_hot

* BUFFER CHAIN
* Cross-coupled inverters at each stage tie the two legs together, so the duty cycle
* follows the differential crossing and not the inverter threshold.
Mpc b a_b vdd vdd pmos_lvt l=20n nfin=14 asej=1.288e-14 adej=1.288e-14 psej=8.24e-07 pdej=8.24e-07 $ 14 fins: p:n 7:6, Ion 343/354 uA at ss_hot
Mnc b a_b vss vss nmos_lvt l=20n nfin=12 asej=1.104e-14 adej=1.104e-14 psej=7.16e-07 pdej=7.16e-07 $ 12 fins: fanout 3.1 onto 80 fins, 13 ps at ss_hot
Mpd b_b a vdd vdd pmos_lvt l=20n nfin=14 asej=1.288e-14 adej=1.288e-14 psej=8.24e-07 pdej=8.24e-07 $ 14 fins: p:n 7:6, Ion 343/354 uA at ss_hot
Mnd b_b a vss vss nmos_lvt l=20n nfin=12 asej=1.104e-14 adej=1.104e-14 psej=7.16e-07 pdej=7.16e-07 $ 12 fins: fanout 3.1 onto 80 fins, 13 ps at ss_hot
Mpe c_b b vdd vdd pmos_lvt l=20n nfin=40 asej=3.68e-14 adej=3.68e-14 psej=2.228e-06 pdej=2.228e-06 $ 40 fins: p:n 5:4, Ion 981/944 uA at ss_hot
Mne c_b b vss vss nmos_lvt l=20n nfin=32 asej=2.944e-14 adej=2.944e-14 psej=1.796e-06 pdej=1.796e-06 $ 32 fins: fanout 3.8 onto 272 fins, 15 ps at ss_hot
Mpf c b_b vdd vdd pmos_lvt l=20n nfin=40 asej=3.68e-14 adej=3.68e-14 psej=2.228e-06 pdej=2.228e-06 $ 40 fins: p:n 5:4, Ion 981/944 uA at ss_hot
Mnf c b_b vss vss nmos_lvt l=20n nfin=32 asej=2.944e-14 adej=2.944e-14 psej=1.796e-06 pdej=1.796e-06 $ 32 fins: fanout 3.8 onto 272 fins, 15 ps at ss_hot
Mpg clk c_b vdd vdd pmos_lvt l=20n nfin=144 asej=1.325e-13 adej=1.325e-13 psej=7.844e-06 pdej=7.844e-06 $ 144 fins: p:n 9:7, 164 fF spine rises in 21 ps at ss_hot
Mng clk c_b vss vss nmos_lvt l=20n nfin=112 asej=1.03e-13 adej=1.03e-13 psej=6.116e-06 pdej=6.116e-06 $ 112 fins: 164 fF spine falls in 22 ps at ss_hot
Mph clk_b c vdd vdd pmos_lvt l=20n nfin=144 asej=1.325e-13 adej=1.325e-13 psej=7.844e-06 pdej=7.844e-06 $ 144 fins: p:n 9:7, 164 fF spine rises in 21 ps at ss_hot
Mnh clk_b c vss vss nmos_lvt l=20n nfin=112 asej=1.03e-13 adej=1.03e-13 psej=6.116e-06 pdej=6.116e-06 $ 112 fins: 164 fF spine falls in 22 ps at ss_hot

* LEG COUPLING
Mpxa a_b a vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: 1/7 of the leg, 25 of 172 uA at ss_hot
Mnxa a_b a vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: 1/4 of the leg, 30 of 118 uA at ss_hot
Mpxb a a_b vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: 1/7 of the leg, 25 of 172 uA at ss_hot
Mnxb a a_b vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: 1/4 of the leg, 30 of 118 uA at ss_hot
Mpxc b_b b vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: 2/7 of the stage, 98 of 343 uA at ss_hot
Mnxc b_b b vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: 1/3 of the stage, 118 of 354 uA at ss_hot
Mpxd b b_b vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: 2/7 of the stage, 98 of 343 uA at ss_hot
Mnxd b b_b vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: 1/3 of the stage, 118 of 354 uA at ss_hot
Mpxe c_b c vdd vdd pmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: 1/5 of the stage, 196 of 981 uA at ss_hot
Mnxe c_b c vss vss nmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: 1/4 of the stage, 236 of 944 uA at ss_hot
Mpxf c c_b vdd vdd pmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: 1/5 of the stage, 196 of 981 uA at ss_hot
Mnxf c c_b vss vss nmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: 1/4 of the stage, 236 of 944 uA at ss_hot

* WIRE LOADS
Cw_a a vss {0.15f*cp_scale*wire_scale}
Cw_a_b a_b vss {0.15f*cp_scale*wire_scale}
Cw_b b vss {0.15f*cp_scale*wire_scale}
Cw_b_b b_b vss {0.15f*cp_scale*wire_scale}
Cw_c c vss {0.15f*cp_scale*wire_scale}
Cw_c_b c_b vss {0.15f*cp_scale*wire_scale}
Cw_clk clk vss {(0.15f+0.2f*route_um+1f*load_ff)*cp_scale*wire_scale}
Cw_clk_b clk_b vss {(0.15f+0.2f*route_um+1f*load_ff)*cp_scale*wire_scale}
.ends
