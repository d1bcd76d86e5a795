.subckt offset_dac code0 code1 code2 code3 code4 code5 osp osn vdd vss

* CURRENT REFERENCE
Mrp vbn vbn vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ sets the unit current
Mrn vbn vbn vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ sets the unit current
Mmn vbp vbn vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ copies the unit current
Mmp vbp vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ source bias

* CODE INVERTERS
Mi0p cb0 code0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ static code
Mi0n cb0 code0 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ static code
Mi1p cb1 code1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ static code
Mi1n cb1 code1 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ static code
Mi2p cb2 code2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ static code
Mi2n cb2 code2 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ static code
Mi3p cb3 code3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ static code
Mi3n cb3 code3 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ static code
Mi4p cb4 code4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ static code
Mi4n cb4 code4 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ static code
Mi5p cb5 code5 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ static code
Mi5n cb5 code5 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ static code

* SIGN SWITCHES
* The sign changes after the magnitude bits, so a code jump never passes a code beyond its end points.
Md1p sd1 code5 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ sign delay
Md1n sd1 code5 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ sign delay
Md2p sd2 sd1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ sign delay
Md2n sd2 sd1 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ sign delay
Md3p sd3 sd2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ sign delay
Md3n sd3 sd2 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ sign delay
Md4p sgn sd3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ sign delay
Md4n sgn sd3 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ sign delay
Md5p sgn_b sgn vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ sign delay
Md5n sgn_b sgn vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ sign delay
Msp osp sgn sink vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin keeps osp light, Cgg 0.04 fF
Msn osn sgn_b sink vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin keeps osp light, Cgg 0.04 fF
Mpn osn sgn_b source vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin keeps osp light, Cgg 0.04 fF
Mpp osp sgn source vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin keeps osp light, Cgg 0.04 fF

* HALF STEP
* Always on, so codes 31 and 32 sit one step apart around zero.
Mhn1 hn vbn vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ two in series give half a unit
Mhn2 sink vbn hn vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ two in series give half a unit
Mhp1 hp vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ two in series give half a unit
Mhp2 source vbp hp vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ two in series give half a unit

* BIT 0
* Magnitude bit m0 is code0 for a positive code and its inverse for a negative one.
Mxp0 m0 cb5 code0 vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ magnitude select
Mxn0 m0 code5 code0 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ magnitude select
Myp0 m0 code5 cb0 vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ magnitude select
Myn0 m0 cb5 cb0 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ magnitude select
Mj0p mb0 m0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ gate of the source switch
Mj0n mb0 m0 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ gate of the source switch
Msn0 tn0 vbn vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 unit sink
Mwn0 sink m0 tn0 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ magnitude switch
Msp0 tp0 vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 unit source
Mwp0 source mb0 tp0 vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ magnitude switch

* BIT 1
Mxp1 m1 cb5 code1 vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ magnitude select
Mxn1 m1 code5 code1 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ magnitude select
Myp1 m1 code5 cb1 vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ magnitude select
Myn1 m1 cb5 cb1 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ magnitude select
Mj1p mb1 m1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ gate of the source switch
Mj1n mb1 m1 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ gate of the source switch
Msn1 tn1 vbn vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 unit sinks
Mwn1 sink m1 tn1 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ magnitude switch
Msp1 tp1 vbp vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 unit sources
Mwp1 source mb1 tp1 vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ magnitude switch

* BIT 2
Mxp2 m2 cb5 code2 vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ magnitude select
Mxn2 m2 code5 code2 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ magnitude select
Myp2 m2 code5 cb2 vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ magnitude select
Myn2 m2 cb5 cb2 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ magnitude select
Mj2p mb2 m2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ gate of the source switch
Mj2n mb2 m2 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ gate of the source switch
Msn2 tn2 vbn vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 unit sinks
Mwn2 sink m2 tn2 vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ magnitude switch
Msp2 tp2 vbp vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 unit sources
Mwp2 source mb2 tp2 vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ magnitude switch

* BIT 3
Mxp3 m3 cb5 code3 vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ magnitude select
Mxn3 m3 code5 code3 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ magnitude select
Myp3 m3 code5 cb3 vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ magnitude select
Myn3 m3 cb5 cb3 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ magnitude select
Mj3p mb3 m3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ gate of the source switch
Mj3n mb3 m3 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ gate of the source switch
Msn3 tn3 vbn vss vss nmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 unit sinks
Mwn3 sink m3 tn3 vss nmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ magnitude switch
Msp3 tp3 vbp vdd vdd pmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 unit sources
Mwp3 source mb3 tp3 vdd pmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ magnitude switch

* BIT 4
Mxp4 m4 cb5 code4 vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ magnitude select
Mxn4 m4 code5 code4 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ magnitude select
Myp4 m4 code5 cb4 vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ magnitude select
Myn4 m4 cb5 cb4 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ magnitude select
Mj4p mb4 m4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ gate of the source switch
Mj4n mb4 m4 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ gate of the source switch
Msn4 tn4 vbn vss vss nmos_lvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07 $ 16 unit sinks
Mwn4 sink m4 tn4 vss nmos_lvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07 $ magnitude switch
Msp4 tp4 vbp vdd vdd pmos_lvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07 $ 16 unit sources
Mwp4 source mb4 tp4 vdd pmos_lvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07 $ magnitude switch

* WIRE LOADS
Cw_vbn vbn vss {0.15f*cp_scale*wire_scale}
Cw_vbp vbp vss {0.15f*cp_scale*wire_scale}
Cw_hn hn vss {0.15f*cp_scale*wire_scale}
Cw_hp hp vss {0.15f*cp_scale*wire_scale}
Cw_sink sink vss {0.15f*cp_scale*wire_scale}
Cw_source source vss {0.15f*cp_scale*wire_scale}
Cw_sd1 sd1 vss {0.15f*cp_scale*wire_scale}
Cw_sd2 sd2 vss {0.15f*cp_scale*wire_scale}
Cw_sd3 sd3 vss {0.15f*cp_scale*wire_scale}
Cw_sgn sgn vss {0.15f*cp_scale*wire_scale}
Cw_sgn_b sgn_b vss {0.15f*cp_scale*wire_scale}
Cw_cb0 cb0 vss {0.15f*cp_scale*wire_scale}
Cw_cb1 cb1 vss {0.15f*cp_scale*wire_scale}
Cw_cb2 cb2 vss {0.15f*cp_scale*wire_scale}
Cw_cb3 cb3 vss {0.15f*cp_scale*wire_scale}
Cw_cb4 cb4 vss {0.15f*cp_scale*wire_scale}
Cw_cb5 cb5 vss {0.15f*cp_scale*wire_scale}
Cw_m0 m0 vss {0.15f*cp_scale*wire_scale}
Cw_m1 m1 vss {0.15f*cp_scale*wire_scale}
Cw_m2 m2 vss {0.15f*cp_scale*wire_scale}
Cw_m3 m3 vss {0.15f*cp_scale*wire_scale}
Cw_m4 m4 vss {0.15f*cp_scale*wire_scale}
Cw_mb0 mb0 vss {0.15f*cp_scale*wire_scale}
Cw_mb1 mb1 vss {0.15f*cp_scale*wire_scale}
Cw_mb2 mb2 vss {0.15f*cp_scale*wire_scale}
Cw_mb3 mb3 vss {0.15f*cp_scale*wire_scale}
Cw_mb4 mb4 vss {0.15f*cp_scale*wire_scale}
Cw_tn0 tn0 vss {0.15f*cp_scale*wire_scale}
Cw_tn1 tn1 vss {0.15f*cp_scale*wire_scale}
Cw_tn2 tn2 vss {0.15f*cp_scale*wire_scale}
Cw_tn3 tn3 vss {0.15f*cp_scale*wire_scale}
Cw_tn4 tn4 vss {0.15f*cp_scale*wire_scale}
Cw_tp0 tp0 vss {0.15f*cp_scale*wire_scale}
Cw_tp1 tp1 vss {0.15f*cp_scale*wire_scale}
Cw_tp2 tp2 vss {0.15f*cp_scale*wire_scale}
Cw_tp3 tp3 vss {0.15f*cp_scale*wire_scale}
Cw_tp4 tp4 vss {0.15f*cp_scale*wire_scale}
.ends offset_dac
