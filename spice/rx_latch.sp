.subckt rx_latch in cal_en osp osn out out_b vdd vss

* MID-RAIL REPLICAS
Mrcp vrc vrc vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: vrc near vdd/2, 6.0/4.3 uA/fin n/p at 0.35 V (tt)
Mrcn vrc vrc vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: vrc near vdd/2, 6.0/4.3 uA/fin n/p at 0.35 V (tt)
Mrbp vrb vrb vdd vdd pmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins as the input pair: 1/gm about 1 kohm at gm/ID 12.8 (tt)
Mrbn vrb vrb vss vss nmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins as the input pair: 1/gm about 1 kohm at gm/ID 12.8 (tt)

* INPUT STAGE
Map osp in vdd vdd pmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: gm about 1 mS at gm/ID 12.8, 0.7 fF on in (tt)
Man osp in vss vss nmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: gm about 1 mS at gm/ID 12.8, 0.7 fF on in (tt)
Mlap osp osp vdd vdd pmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: gain 8/3 at equal gm/ID (tt)
Mlan osp osp vss vss nmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: gain 8/3 at equal gm/ID (tt)
Mlbp osn osn vdd vdd pmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins as on osp: equal 2.5 kohm for the dac (tt)
Mlbn osn osn vss vss nmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins as on osp: equal 2.5 kohm for the dac (tt)

* HYSTERESIS
Mhtp htp vrc vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin at vrc: 4.3 uA/fin at 0.35 V (tt) sets H
Mhp osp out htp vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: Ion 39 uA against the 4 uA tail (tt)
Mhn osp out htn vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: Ion 43 uA against the 6 uA tail (tt)
Mhtn htn vrc vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin at vrc: 6.0 uA/fin at 0.35 V (tt) sets H

* SECOND STAGE
Mg1p ga osp vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: gain 4/2 into ga, 0.34 fF on osp (tt)
Mg1n ga osp vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: gain 4/2 into ga, 0.34 fF on osp (tt)
Ml2ap ga ga vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: gain 2 at equal gm/ID (tt)
Ml2an ga ga vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: gain 2 at equal gm/ID (tt)
Mg2p gb ga vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fanout 2 into gb, FO4 15.3 ps at ss_hot
Mg2n gb ga vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fanout 2 into gb, FO4 15.3 ps at ss_hot

* THIRD STAGE
Ms1p ha ga vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: fanout 1 into out driver, FO4 15.3 ps at ss_hot
Ms1n ha ga vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: fanout 1 into out driver, FO4 15.3 ps at ss_hot
Ms2p hb gb vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: fanout 2 into out_b driver, FO4 15.3 ps at ss_hot
Ms2n hb gb vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: fanout 2 into out_b driver, FO4 15.3 ps at ss_hot

* OUTPUTS
Mo1p out ha vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: 16 gate fins of samplers and H, fanout 2, FO4 15.3 ps at ss_hot
Mo1n out ha vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: 16 gate fins of samplers and H, fanout 2, FO4 15.3 ps at ss_hot
Mo2p out_b hb vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: same edge as out, FO4 15.3 ps at ss_hot
Mo2n out_b hb vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: same edge as out, FO4 15.3 ps at ss_hot

* STATE BIAS
Mcp cal_b cal_en vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fanout 1 into Mdn, static, Ioff 0.18 nA (tt)
Mcn cal_b cal_en vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fanout 1 into Mdn, static, Ioff 0.14 nA (tt)
Mdp out cal_en fb vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 3.9 kohm with Mdn at tt, 5.7 at ss_hot
Mdn out cal_b fb vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 3.9 kohm with Mdp at tt, 5.7 at ss_hot
Rbias in vrb {1250*r_scale}
Rstate fb in {11000*r_scale}

* WIRE LOADS
Cw_in in vss {4f*cp_scale*wire_scale}
Cw_htp htp vss {0.15f*cp_scale*wire_scale}
Cw_htn htn vss {0.15f*cp_scale*wire_scale}
Cw_osp osp vss {0.15f*cp_scale*wire_scale}
Cw_osn osn vss {0.15f*cp_scale*wire_scale}
Cw_vrc vrc vss {0.15f*cp_scale*wire_scale}
Cw_vrb vrb vss {0.15f*cp_scale*wire_scale}
Cw_ga ga vss {0.15f*cp_scale*wire_scale}
Cw_gb gb vss {0.15f*cp_scale*wire_scale}
Cw_ha ha vss {0.15f*cp_scale*wire_scale}
Cw_hb hb vss {0.15f*cp_scale*wire_scale}
Cw_out out vss {0.15f*cp_scale*wire_scale}
Cw_out_b out_b vss {0.15f*cp_scale*wire_scale}
Cw_cal_b cal_b vss {0.15f*cp_scale*wire_scale}
Cw_fb fb vss {0.15f*cp_scale*wire_scale}
.ends rx_latch
