.subckt pi4_leg a en en_b y vdd vss
Mp x a vdd vdd pmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: p:n 3:2, Ion 74/59 uA at ss_hot
Mpe y en_b x vdd pmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: weight select, in series with Mp
Mne y en z vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight select, in series with Mn
Mn z a vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: a quarter of the mix, 59 uA at ss_hot
.ends pi4_leg

.subckt pi4_inv a y vdd vss
Mp y a vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, 5 fins of load
Mn y a vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, 5 fins of load
.ends pi4_inv

.subckt pi4 early late ph0 ph1 dcc0 dcc1 dcc2 clk clk_b vdd vss route_um=15 load_ff=0
* WEIGHT DECODE
Xph0 ph0 ph0_b vdd vss pi4_inv
Xph1 ph1 ph1_b vdd vss pi4_inv
Mo1p1 x_o1 ph0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 7 fins of load
Mo1p2 any_b ph1 x_o1 vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 7 fins of load
Mo1n1 any_b ph0 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 7 fins of load
Mo1n2 any_b ph1 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 7 fins of load
Xany any_b any vdd vss pi4_inv
Ma1p1 both_b ph0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 7 fins of load
Ma1p2 both_b ph1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 7 fins of load
Ma1n1 both_b ph0 x_a1 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 7 fins of load
Ma1n2 x_a1 ph1 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 7 fins of load
Xboth both_b both vdd vss pi4_inv
Xdc0 dcc0 dcc0_b vdd vss pi4_inv
Xdc1 dcc1 dcc1_b vdd vss pi4_inv
Xdc2 dcc2 dcc2_b vdd vss pi4_inv
Cw_ph0_b ph0_b vss {0.15f*cp_scale*wire_scale}
Cw_ph1_b ph1_b vss {0.15f*cp_scale*wire_scale}
Cw_any_b any_b vss {0.15f*cp_scale*wire_scale}
Cw_any any vss {0.15f*cp_scale*wire_scale}
Cw_both_b both_b vss {0.15f*cp_scale*wire_scale}
Cw_both both vss {0.15f*cp_scale*wire_scale}
Cw_dcc0_b dcc0_b vss {0.15f*cp_scale*wire_scale}
Cw_dcc1_b dcc1_b vss {0.15f*cp_scale*wire_scale}
Cw_dcc2_b dcc2_b vss {0.15f*cp_scale*wire_scale}

* MIXING LEGS
* the fourth late leg is never enabled and only balances the load on early and late
Xe1 early vdd vss mix vdd vss pi4_leg
Xe2 early both_b both mix vdd vss pi4_leg
Xe3 early ph1_b ph1 mix vdd vss pi4_leg
Xe4 early any_b any mix vdd vss pi4_leg
Xl1 late any any_b mix vdd vss pi4_leg
Xl2 late ph1 ph1_b mix vdd vss pi4_leg
Xl3 late both both_b mix vdd vss pi4_leg
Xl4 late vss vdd mix vdd vss pi4_leg
Cw_mix mix vss {0.15f*cp_scale*wire_scale}

* DUTY TRIM
Mdp duty mix vdd vdd pmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: 3 of the 7 p fins on duty at code 4
Mdn duty mix vss vss nmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: 20 fins of splitter and pass gate, fanout 1.4
* code 4 balances the fixed pull-up unit against dcc2
Mdpf xpf vss vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fixed unit, code 4 gives 4 p and 4 n trim fins
Mdpfi duty mix xpf vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fixed unit, code 4 gives 4 p and 4 n trim fins
Mtp0 xp0 dcc0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: trim weight 1 of 7
Mtpi0 duty mix xp0 vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: trim weight 1 of 7
Mtni0 duty mix xn0 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: trim weight 1 of 7
Mtn0 xn0 dcc0 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: trim weight 1 of 7
Mtp1 xp1 dcc1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: trim weight 2 of 7
Mtpi1 duty mix xp1 vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: trim weight 2 of 7
Mtni1 duty mix xn1 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: trim weight 2 of 7
Mtn1 xn1 dcc1 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: trim weight 2 of 7
Mtp2 xp2 dcc2 vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: trim weight 4 of 7
Mtpi2 duty mix xp2 vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: trim weight 4 of 7
Mtni2 duty mix xn2 vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: trim weight 4 of 7
Mtn2 xn2 dcc2 vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: trim weight 4 of 7
Cw_duty duty vss {0.15f*cp_scale*wire_scale}

* SPLITTER
Msp pa duty vdd vdd pmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: fanout 2.3 onto 14 fins, 10 ps at ss_hot
Msn pa duty vss vss nmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: fanout 2.3 onto 14 fins, 10 ps at ss_hot
Mgp duty vss na vdd pmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: always on, as wide as the splitter inverter
Mgn duty vdd na vss nmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: always on, as wide as the splitter inverter
Mxap na pa vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: 1/3 of the splitter, 25 of 74 uA at ss_hot
Mxan na pa vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: 1/3 of the splitter, 30 of 89 uA at ss_hot
Mxbp pa na vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: 1/3 of the splitter, 25 of 74 uA at ss_hot
Mxbn pa na vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: 1/3 of the splitter, 30 of 89 uA at ss_hot
Cw_pa pa vss {0.15f*cp_scale*wire_scale}
Cw_na na vss {0.15f*cp_scale*wire_scale}

* OUTPUT DRIVERS
Mopp clk pa vdd vdd pmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: 4 fF of route and divider, rises in 12 ps at ss_hot
Mopn clk pa vss vss nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: 4 fF of route and divider, falls in 10 ps at ss_hot
Monp clk_b na vdd vdd pmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: 4 fF of route and divider, rises in 12 ps at ss_hot
Monn clk_b na vss vss nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: 4 fF of route and divider, falls in 10 ps at ss_hot
Cw_clk clk vss {(0.15f+0.2f*route_um+1f*load_ff)*cp_scale*wire_scale}
Cw_clk_b clk_b vss {(0.15f+0.2f*route_um+1f*load_ff)*cp_scale*wire_scale}
.ends pi4
