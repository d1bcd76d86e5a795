.subckt rx_latch in cal_en osp osn out out_b vdd vss

* MID-RAIL REPLICAS
* The bias current of the line loads vrb, so the comparison and the tails take an unloaded copy.
Mcrp vrc vrc vdd vdd pmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins as Map: same current density, so osn sits where osp does
Mcrn vrc vrc vss vss nmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins as Man: same current density, so osn sits where osp does
Mrp vrb vrb vdd vdd pmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins as the input pair: 1/gm about 1 kohm at gm/ID 12.6 (tt), holds vrb under the bias current
Mrn vrb vrb vss vss nmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins as the input pair: 1/gm about 1 kohm at gm/ID 12.8 (tt), holds vrb under the bias current

* INPUT AND REFERENCE INVERTERS
Map osp in vdd vdd pmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: 4.3 uA/fin at gm/ID 12.6 (tt), 8.8 mV sigma
Man osp in vss vss nmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: 6.0 uA/fin at gm/ID 12.8 (tt), gm about 1 mS with Map
Mbp osn vrc vdd vdd pmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: equal to Map, so osn sits where osp does at in = vrc
Mbn osn vrc vss vss nmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: equal to Man, so osn sits where osp does at in = vrc
Mlap osp osp vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: gain about 2 with the dac resistors at gm/ID 12.6 (tt)
Mlan osp osp vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: gain about 2 with the dac resistors at gm/ID 12.8 (tt)
Mlbp osn osn vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins as on osp
Mlbn osn osn vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins as on osp

* DECISION PAIR
Mgap ga osp vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 2 fins: 0.09 fF/fin on osp, gain 5 unloaded at gm/ID 12.6 (tt)
Mgan ga osp vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 2 fins: 0.08 fF/fin on osp, gain 5 unloaded at gm/ID 12.8 (tt)
Mgbp gb osn vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 2 fins: equal to Mgap
Mgbn gb osn vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 2 fins: equal to Mgan
Mxa ga gb tail vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: pulls ga against the 2-fin inverter, loop gain above 1 at the tail current
Mxb gb ga tail vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: pulls gb against the 2-fin inverter, loop gain above 1 at the tail current
Mxt tail vrc xt vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin at vrc: 6.0 uA (tt), a replica copy, so the tail tracks the input stage
Mxs xt vrc vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin in series with Mxt: halves the tail to about 3 uA (tt)
Mya ga gb ptail vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: lifts ga against the 2-fin inverter, the p half of the pair
Myb gb ga ptail vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: lifts gb against the 2-fin inverter, the p half of the pair
Myt ptail vrc yt vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin at vrc: 4.3 uA (tt), a replica copy, so the tail tracks the input stage
Mys yt vrc vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin in series with Myt: halves the tail to about 2 uA (tt)

* OUTPUT BUFFERS
Mhap ha ga vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: fanout 2 into the 4-fin output, FO4 15.3 ps at ss_hot
Mhan ha ga vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: fanout 2 into the 4-fin output, FO4 15.3 ps at ss_hot
Mhbp hb gb vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: as Mhap
Mhbn hb gb vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: as Mhan
Mop out ha vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: 16 gate fins of two samplers, fanout 2, FO4 15.3 ps at ss_hot
Mon out ha vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: 16 gate fins of two samplers, fanout 2, FO4 15.3 ps at ss_hot
Mobp out_b hb vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: same edge as out
Mobn out_b hb vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: same edge as out

* HYSTERESIS
* H is set by resistors so that it follows vdd/(gm*R), which holds within about 15% over the corners
* because r_scale moves against the input stage's gm.
Rha out_b osp {165k*r_scale}
Rhb out osn {165k*r_scale}

* STATE BIAS
Mcp cal_b cal_en vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fanout 1 into Mdn, static, Ioff 0.18 nA (tt)
Mcn cal_b cal_en vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fanout 1 into Mdn, static, Ioff 0.14 nA (tt)
Mdp out cal_en fb vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 3.9 kohm with Mdn at tt, 5.7 at ss_hot
Mdn out cal_b fb vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 3.9 kohm with Mdp at tt, 5.7 at ss_hot
Rbias in vrb {1250*r_scale}
Rstate fb in {9000*r_scale}

* WIRE LOADS
Cw_in in vss {4f*cp_scale*wire_scale}
Cw_vrb vrb vss {0.15f*cp_scale*wire_scale}
Cw_vrc vrc vss {0.15f*cp_scale*wire_scale}
Cw_osp osp vss {0.15f*cp_scale*wire_scale}
Cw_osn osn vss {0.15f*cp_scale*wire_scale}
Cw_ga ga vss {0.15f*cp_scale*wire_scale}
Cw_gb gb vss {0.15f*cp_scale*wire_scale}
Cw_tail tail vss {0.15f*cp_scale*wire_scale}
Cw_ptail ptail vss {0.15f*cp_scale*wire_scale}
Cw_xt xt vss {0.15f*cp_scale*wire_scale}
Cw_yt yt vss {0.15f*cp_scale*wire_scale}
Cw_ha ha vss {0.15f*cp_scale*wire_scale}
Cw_hb hb vss {0.15f*cp_scale*wire_scale}
Cw_out out vss {0.15f*cp_scale*wire_scale}
Cw_out_b out_b vss {0.15f*cp_scale*wire_scale}
Cw_cal_b cal_b vss {0.15f*cp_scale*wire_scale}
Cw_fb fb vss {0.15f*cp_scale*wire_scale}
.ends rx_latch
