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
Mlap osp osp_gp vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: gain about 2 at gm/ID 12.6 (tt), keeps the DAC's full scale linear at osp
Mlan osp osp_gn vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: gain about 2 at gm/ID 12.8 (tt), keeps the DAC's full scale linear at osp
Mlbp osn osn_gp vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins as on osp
Mlbn osn osn_gn vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins as on osp

* Each load's gate follows its drain through a resistor, so for a few ps after an edge the
* load holds its current and the stage's gain peaks. The DC gain, which sets the DAC's reach,
* is unchanged. 20 kohm on about 0.23 fF of gate and wire is 4.6 ps at tt.
Rlap osp osp_gp {20k*r_scale}
Rlan osp osp_gn {20k*r_scale}
Rlbp osn osn_gp {20k*r_scale}
Rlbn osn osn_gn {20k*r_scale}

* DECISION PAIRS
* A tailless n pair with a p mirror and a p pair with an n mirror both sum into gb, so each
* direction has a pair that turns on hard and rise and fall stay matched.
Mda ga osp vss vss nmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins at osp: 48 uA at 6.0 uA/fin (tt), 8.8 mV sigma, divided by the input gain
Mdb gb osn vss vss nmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: equal to Mda
Mma ga ga vdd vdd pmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: diode of the mirror, 1/gm about 1.7 kohm (tt), keeps ga off the rails
Mmb gb ga vdd vdd pmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: equal to Mma, so gb balances where ga sits
Mpa gc osp vdd vdd pmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins at osp: 4.3 uA/fin at Vsg 0.35 V (tt), about the current of Mda, 8.8 mV sigma
Mpb gb osn vdd vdd pmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: equal to Mpa
Mnc gc gc vss vss nmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: diode of the n mirror, 1/gm about 2.3 kohm at 34 uA and gm/ID 12.8 (tt)
Mnd gb gc vss vss nmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: equal to Mnc, so it sinks what Mpb sources at balance

* DECISION LOAD
* gb is held near mid-rail by a peaked diode pair instead of swinging rail to rail, so a
* small overdrive no longer has to slew it from a rail. The chain below restores the swing.
* The pair holds gb at the slvt trip point rather than at ga, so the mirrors are exact only
* near the middle codes and the DAC's end steps grow (9 mV from code 47 to 63 at ss_hot).
Mgp gb gb_gp vdd vdd pmos_slvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: 8.3 uA/fin at gm/ID 8.8 (slvt, 0.35 V, tt), with Mgn 1/gm about 1.5 kohm, gain from osp-osn about 1.2
Mgn gb gb_gn vss vss nmos_slvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: 11.4 uA/fin at gm/ID 8.2 (slvt, 0.35 V, tt), trips with g1's inverter, whose flavour and ratio it shares
Rgp gb gb_gp {15k*r_scale}
Rgn gb gb_gn {15k*r_scale}

* GAIN CHAIN
* Four slvt inverters with diode loads, gain about 1.7 each (tt), limit the swing step by step,
* so the edge leaves the chain with nearly the same shape for 12 and 64 mV of overdrive. Only
* the first two are peaked, because peaking the last two let a step 2 mV short of the
* threshold flip the latch at ff_cold.
Mc1p g1 gb vdd vdd pmos_slvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: ft 244 GHz at 0.35 V (slvt, tt) against 194 for lvt, 33 uA
Mc1n g1 gb vss vss nmos_slvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: ft 319 GHz at 0.35 V (slvt, tt), FO4 12.8 ps at ss_hot against 15.4 for lvt
Ml1p g1 g1_gp vdd vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: half of Mc1p, gain about 1.7 (tt)
Ml1n g1 g1_gn vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: half of Mc1n, gain about 1.7 (tt)
Rl1p g1 g1_gp {20k*r_scale}
Rl1n g1 g1_gn {20k*r_scale}
Mc2p g2 g1 vdd vdd pmos_slvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: as Mc1p, fanout 1
Mc2n g2 g1 vss vss nmos_slvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: as Mc1n, fanout 1
Ml2p g2 g2_gp vdd vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: as Ml1p
Ml2n g2 g2_gn vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: as Ml1n
Rl2p g2 g2_gp {20k*r_scale}
Rl2n g2 g2_gn {20k*r_scale}
Mc3p g3 g2 vdd vdd pmos_slvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: as Mc1p
Mc3n g3 g2 vss vss nmos_slvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: as Mc1n
Ml3p g3 g3 vdd vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: plain diode, as Ml1p
Ml3n g3 g3 vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: plain diode, as Ml1n
Mc4p g4 g3 vdd vdd pmos_slvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: as Mc1p
Mc4n g4 g3 vss vss nmos_slvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: as Mc1n
Ml4p g4 g4 vdd vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: plain diode, as Ml1p
Ml4n g4 g4 vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: plain diode, as Ml1n

* OUTPUT BUFFERS
Mkp hc g4 vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: takes g4 to the rails, fanout 1 onto hd
Mkn hc g4 vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: takes g4 to the rails, fanout 1 onto hd
Mhp hd hc vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: fanout 2 into the 4-fin output, FO4 15.3 ps at ss_hot
Mhn hd hc vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: fanout 2 into the 4-fin output, FO4 15.3 ps at ss_hot
Mop out hd vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: 16 gate fins of two samplers, fanout 2, FO4 15.3 ps at ss_hot
Mon out hd vss vss nmos_lvt l=20n nfin=5 asej=4.6e-15 adej=4.6e-15 psej=3.38e-07 pdej=3.38e-07 $ 5 fins: one more than Mop, since the falling output trailed the rising one by 1 to 2 ps at every corner
Mobp out_b out vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: drives only the hysteresis resistor into osp
Mobn out_b out vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: drives only the hysteresis resistor into osp

* HYSTERESIS
* The outputs are cross-coupled back to osp and osn, through resistors and through a pair
* that steers a replica-biased tail. H is that current step over the input stage's gm.
* The resistor part is largest at ss_cold and the tail part at the hot corners, so their
* sum varies less over the corners than either part alone.
Rha out_b osp {345k*r_scale}
Rhb out osn {345k*r_scale}
Msa osp out st vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: steers the tail into osp when out is high, on at full gate drive
Msb osn out_b st vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: steers the tail into osn when out_b is high
Mt1 st vrc t1 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins at vrc: seven in series give about 1.7 uA (tt) at 14 fins of area, 10% sigma
Mt2 t1 vrc t2 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins at vrc: part of the tail stack under Mt1
Mt3 t2 vrc t3 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins at vrc: part of the tail stack under Mt1
Mt4 t3 vrc t4 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins at vrc: part of the tail stack under Mt1
Mt5 t4 vrc t5 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins at vrc: part of the tail stack under Mt1
Mt6 t5 vrc t6 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins at vrc: part of the tail stack under Mt1
Mt7 t6 vrc vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins at vrc: part of the tail stack under Mt1

* STATE BIAS
* With a 2-fin gate the p and n halves set the rest level in the two states, 44 and 52 mV
* at ss_hot, and that asymmetry closed the model's eye on some lanes. The gate is now a
* small part of the state resistance.
Mcp cal_b cal_en vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static, drives the 8-fin gate of Mdn, Ioff 0.18 nA (tt)
Mcn cal_b cal_en vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static, drives the 8-fin gate of Mdn, Ioff 0.14 nA (tt)
Mdp out cal_en fb vdd pmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: about 1.0 kohm with Mdn at tt and 1.4 at ss_hot, small beside Rstate
Mdn out cal_b fb vss nmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: as Mdp, so the high and low states see nearly the same resistance
Rbias in vrb {1250*r_scale}
Rstate fb in {11900*r_scale}

* WIRE LOADS
Cw_in in vss {4f*cp_scale*wire_scale}
Cw_vrb vrb vss {0.15f*cp_scale*wire_scale}
Cw_vrc vrc vss {0.15f*cp_scale*wire_scale}
Cw_osp osp vss {0.15f*cp_scale*wire_scale}
Cw_osn osn vss {0.15f*cp_scale*wire_scale}
Cw_osp_gp osp_gp vss {0.15f*cp_scale*wire_scale}
Cw_osp_gn osp_gn vss {0.15f*cp_scale*wire_scale}
Cw_osn_gp osn_gp vss {0.15f*cp_scale*wire_scale}
Cw_osn_gn osn_gn vss {0.15f*cp_scale*wire_scale}
Cw_ga ga vss {0.15f*cp_scale*wire_scale}
Cw_gb gb vss {0.15f*cp_scale*wire_scale}
Cw_gc gc vss {0.15f*cp_scale*wire_scale}
Cw_gb_gp gb_gp vss {0.15f*cp_scale*wire_scale}
Cw_gb_gn gb_gn vss {0.15f*cp_scale*wire_scale}
Cw_g1 g1 vss {0.15f*cp_scale*wire_scale}
Cw_g1_gp g1_gp vss {0.15f*cp_scale*wire_scale}
Cw_g1_gn g1_gn vss {0.15f*cp_scale*wire_scale}
Cw_g2 g2 vss {0.15f*cp_scale*wire_scale}
Cw_g2_gp g2_gp vss {0.15f*cp_scale*wire_scale}
Cw_g2_gn g2_gn vss {0.15f*cp_scale*wire_scale}
Cw_g3 g3 vss {0.15f*cp_scale*wire_scale}
Cw_g4 g4 vss {0.15f*cp_scale*wire_scale}
Cw_hc hc vss {0.15f*cp_scale*wire_scale}
Cw_hd hd vss {0.15f*cp_scale*wire_scale}
Cw_out out vss {0.15f*cp_scale*wire_scale}
Cw_out_b out_b vss {0.15f*cp_scale*wire_scale}
Cw_cal_b cal_b vss {0.15f*cp_scale*wire_scale}
Cw_fb fb vss {0.15f*cp_scale*wire_scale}
Cw_st st vss {0.15f*cp_scale*wire_scale}
Cw_t1 t1 vss {0.15f*cp_scale*wire_scale}
Cw_t2 t2 vss {0.15f*cp_scale*wire_scale}
Cw_t3 t3 vss {0.15f*cp_scale*wire_scale}
Cw_t4 t4 vss {0.15f*cp_scale*wire_scale}
Cw_t5 t5 vss {0.15f*cp_scale*wire_scale}
Cw_t6 t6 vss {0.15f*cp_scale*wire_scale}
.ends rx_latch
