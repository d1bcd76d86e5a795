.subckt rx_latch in cal_en osp osn out out_b vdd vss

* MID-RAIL REPLICAS
Mrcp vrc vrc vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ gates only, 6 uA/fin at 0.35 V (tt)
Mrcn vrc vrc vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ gates only, 6 uA/fin at 0.35 V (tt)
Mrbp vrb vrb vdd vdd pmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ about 1 kohm: gm/ID 12.8 at 6 uA/fin (tt)
Mrbn vrb vrb vss vss nmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ about 1 kohm: gm/ID 12.8 at 6 uA/fin (tt)

* INPUT STAGE
Map osp in vdd vdd pmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ gm/ID 12.8 at 6 uA/fin (tt), sigma 9 mV
Man osp in vss vss nmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ gm/ID 12.8 at 6 uA/fin (tt), sigma 9 mV
Mlap osp osp vdd vdd pmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ gain 8/3 at gm/ID 12.8 (tt)
Mlan osp osp vss vss nmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ gain 8/3 at gm/ID 12.8 (tt)
Mlbp osn osn vdd vdd pmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ returns the dac current on osn
Mlbn osn osn vss vss nmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ returns the dac current on osn

* HYSTERESIS
Mhtp htp vrc vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 6 uA/fin at 0.35 V (tt) sets H
Mhp osp out htp vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ switches the tail, 1 fin
Mhn osp out htn vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ switches the tail, 1 fin
Mhtn htn vrc vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 6 uA/fin at 0.35 V (tt) sets H

* SECOND STAGE
Mg1p ga osp vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ Cgg 0.04 fF/fin on osp (tt)
Mg1n ga osp vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ Cgg 0.04 fF/fin on osp (tt)
Ml2ap ga ga vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ gain 2 at gm/ID 12.8 (tt)
Ml2an ga ga vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ gain 2 at gm/ID 12.8 (tt)
Mg2p gb ga vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ complement, FO4 11 ps (tt)
Mg2n gb ga vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ complement, FO4 11 ps (tt)

* THIRD STAGE
Ms1p ha ga vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ FO4 13 ps at ss_cold
Ms1n ha ga vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ FO4 13 ps at ss_cold
Ms2p hb gb vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ complement, FO4 13 ps at ss_cold
Ms2n hb gb vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ complement, FO4 13 ps at ss_cold

* OUTPUTS
Mo1p out ha vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ drives the samplers, FO4 13 ps at ss_cold
Mo1n out ha vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ drives the samplers, FO4 13 ps at ss_cold
Mo2p out_b hb vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ matches the out load, FO4 13 ps at ss_cold
Mo2n out_b hb vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ matches the out load, FO4 13 ps at ss_cold

* STATE BIAS
Mcp cal_b cal_en vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ static control
Mcn cal_b cal_en vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ static control
Mdp out cal_en fb vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins, far below 11 kohm
Mdn out cal_b fb vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins, far below 11 kohm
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
