.subckt clk_in inp inn clk clk_b vdd vss route_um=720 load_ff=20

* INPUT INVERTERS
Mpa a_b inp vdd vdd pmos_lvt l=20n nfin=7 asej=6.44e-15 adej=6.44e-15 psej=4.46e-07 pdej=4.46e-07 $ 7 fins: p:n 7:5 holds the duty error to -0.4 ps at ss_hot and 0.4 ps at ss_cold
Mna a_b inp vss vss nmos_lvt l=20n nfin=5 asej=4.6e-15 adej=4.6e-15 psej=3.38e-07 pdej=3.38e-07 $ 5 fins: fanout 3.4 onto 41 fins, 1 FO4 (15 ps at ss_hot)
Mpb a inn vdd vdd pmos_lvt l=20n nfin=7 asej=6.44e-15 adej=6.44e-15 psej=4.46e-07 pdej=4.46e-07 $ 7 fins: p:n 7:5 holds the duty error to -0.4 ps at ss_hot and 0.4 ps at ss_cold
Mnb a inn vss vss nmos_lvt l=20n nfin=5 asej=4.6e-15 adej=4.6e-15 psej=3.38e-07 pdej=3.38e-07 $ 5 fins: fanout 3.4 onto 41 fins, 1 FO4 (15 ps at ss_hot)

* BUFFER CHAIN
* Cross-coupled inverters at each stage tie the two legs together, so the duty cycle
* follows the differential crossing and not the inverter threshold.
Mpc b a_b vdd vdd pmos_lvt l=20n nfin=18 asej=1.656e-14 adej=1.656e-14 psej=1.04e-06 pdej=1.04e-06 $ 18 fins: p:n 6:5, Ion 441/443 uA at ss_hot
Mnc b a_b vss vss nmos_lvt l=20n nfin=15 asej=1.38e-14 adej=1.38e-14 psej=8.78e-07 pdej=8.78e-07 $ 15 fins: fanout 4.7 onto 156 fins, 1.2 FO4 (18 ps at ss_hot)
Mpd b_b a vdd vdd pmos_lvt l=20n nfin=18 asej=1.656e-14 adej=1.656e-14 psej=1.04e-06 pdej=1.04e-06 $ 18 fins: p:n 6:5, Ion 441/443 uA at ss_hot
Mnd b_b a vss vss nmos_lvt l=20n nfin=15 asej=1.38e-14 adej=1.38e-14 psej=8.78e-07 pdej=8.78e-07 $ 15 fins: fanout 4.7 onto 156 fins, 1.2 FO4 (18 ps at ss_hot)
Mpe c_b b vdd vdd pmos_lvt l=20n nfin=72 asej=6.624e-14 adej=6.624e-14 psej=3.956e-06 pdej=3.956e-06 $ 72 fins: p:n 9:7, Ion 1.76/1.65 mA at ss_hot
Mne c_b b vss vss nmos_lvt l=20n nfin=56 asej=5.152e-14 adej=5.152e-14 psej=3.092e-06 pdej=3.092e-06 $ 56 fins: fanout 3.6 onto 460 fins, 1 FO4 (15 ps at ss_hot)
Mpf c b_b vdd vdd pmos_lvt l=20n nfin=72 asej=6.624e-14 adej=6.624e-14 psej=3.956e-06 pdej=3.956e-06 $ 72 fins: p:n 9:7, Ion 1.76/1.65 mA at ss_hot
Mnf c b_b vss vss nmos_lvt l=20n nfin=56 asej=5.152e-14 adej=5.152e-14 psej=3.092e-06 pdej=3.092e-06 $ 56 fins: fanout 3.6 onto 460 fins, 1 FO4 (15 ps at ss_hot)
Mpg clk c_b vdd vdd pmos_lvt l=20n nfin=256 asej=2.355e-13 adej=2.355e-13 psej=1.389e-05 pdej=1.389e-05 $ 256 fins: p:n 5:4, 189 fF spine 20-80 in 19.6 ps at ss_hot, the slowest corner
Mng clk c_b vss vss nmos_lvt l=20n nfin=204 asej=1.877e-13 adej=1.877e-13 psej=1.108e-05 pdej=1.108e-05 $ 204 fins: 189 fF spine 20-80 in 19.6 ps at ss_hot and 15.5 ps at ss_cold
Mph clk_b c vdd vdd pmos_lvt l=20n nfin=256 asej=2.355e-13 adej=2.355e-13 psej=1.389e-05 pdej=1.389e-05 $ 256 fins: p:n 5:4, 189 fF spine 20-80 in 19.6 ps at ss_hot, the slowest corner
Mnh clk_b c vss vss nmos_lvt l=20n nfin=204 asej=1.877e-13 adej=1.877e-13 psej=1.108e-05 pdej=1.108e-05 $ 204 fins: 189 fF spine 20-80 in 19.6 ps at ss_hot and 15.5 ps at ss_cold

* LEG COUPLING
Mpxa a_b a vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: 1/7 of the leg, 25 of 172 uA at ss_hot
Mnxa a_b a vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: 1/5 of the leg, 30 of 148 uA at ss_hot
Mpxb a a_b vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: 1/7 of the leg, 25 of 172 uA at ss_hot
Mnxb a a_b vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: 1/5 of the leg, 30 of 148 uA at ss_hot
Mpxc b_b b vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: 2/9 of the stage, 98 of 441 uA at ss_hot
Mnxc b_b b vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: 1/4 of the stage, 118 of 443 uA at ss_hot
Mpxd b b_b vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: 2/9 of the stage, 98 of 441 uA at ss_hot
Mnxd b b_b vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: 1/4 of the stage, 118 of 443 uA at ss_hot
Mpxe c_b c vdd vdd pmos_lvt l=20n nfin=14 asej=1.288e-14 adej=1.288e-14 psej=8.24e-07 pdej=8.24e-07 $ 14 fins: 1/5 of the stage, 343 of 1764 uA at ss_hot
Mnxe c_b c vss vss nmos_lvt l=20n nfin=14 asej=1.288e-14 adej=1.288e-14 psej=8.24e-07 pdej=8.24e-07 $ 14 fins: 1/4 of the stage, 413 of 1652 uA at ss_hot
Mpxf c c_b vdd vdd pmos_lvt l=20n nfin=14 asej=1.288e-14 adej=1.288e-14 psej=8.24e-07 pdej=8.24e-07 $ 14 fins: 1/5 of the stage, 343 of 1764 uA at ss_hot
Mnxf c c_b vss vss nmos_lvt l=20n nfin=14 asej=1.288e-14 adej=1.288e-14 psej=8.24e-07 pdej=8.24e-07 $ 14 fins: 1/4 of the stage, 413 of 1652 uA at ss_hot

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
