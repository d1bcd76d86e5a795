.subckt offset_dac code0 code1 code2 code3 code4 code5 osp osn vdd vss

* CURRENT REFERENCE
Mrp vbn vbn vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin at |Vgs| 0.41 V sets 8.5 uA (tt)
Mrn vbn vbn vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: unit 8.5/4 = 2.1 uA a fin (tt), 1.7 at ss_hot
Mmn vbp vbn vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: copies the 2.1 uA unit (tt) to vbp
Mmp vbp vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: 2.1 uA at |Vgs| 0.31 V sets vbp (tt)

* CODE INVERTERS
Mi0p cb0 code0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static, feeds 3 gate fins on m0
Mi0n cb0 code0 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static, feeds 3 gate fins on m0
Mi1p cb1 code1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static, feeds 4 gate fins on m1
Mi1n cb1 code1 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static, feeds 4 gate fins on m1
Mi2p cb2 code2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static, feeds 6 gate fins on m2
Mi2n cb2 code2 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static, feeds 6 gate fins on m2
Mi3p cb3 code3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static, feeds 10 gate fins on m3
Mi3n cb3 code3 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static, feeds 10 gate fins on m3
Mi4p cb4 code4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static, feeds 18 gate fins on m4
Mi4n cb4 code4 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static, feeds 18 gate fins on m4
Mi5p cb5 code5 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static sign, 10 select gate fins
Mi5n cb5 code5 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static sign, 10 select gate fins

* SIGN SWITCHES
* The sign changes after the magnitude bits, so a code jump never passes a code beyond its end points.
Md1p sd1 code5 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin, fanout 1: four stages trail m by 2 FO4, 15.3 ps at ss_hot
Md1n sd1 code5 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin, fanout 1: four stages trail m by 2 FO4, 15.3 ps at ss_hot
Md2p sd2 sd1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin, fanout 1: four stages trail m by 2 FO4, 15.3 ps at ss_hot
Md2n sd2 sd1 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin, fanout 1: four stages trail m by 2 FO4, 15.3 ps at ss_hot
Md3p sd3 sd2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin, fanout 1: four stages trail m by 2 FO4, 15.3 ps at ss_hot
Md3n sd3 sd2 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin, fanout 1: four stages trail m by 2 FO4, 15.3 ps at ss_hot
Md4p sgn sd3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin, fanout 1: four stages trail m by 2 FO4, 15.3 ps at ss_hot
Md4n sgn sd3 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin, fanout 1: four stages trail m by 2 FO4, 15.3 ps at ss_hot
Md5p sgn_b sgn vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fanout 1 into the sgn_b switches
Md5n sgn_b sgn vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: fanout 1 into the sgn_b switches
Msp osp sgn sink vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: light junction on osp, Ion 43 uA (tt)
Msn osn sgn_b sink vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: light junction on osn, Ion 43 uA (tt)
Mpn osn sgn_b source vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: light junction on osn, Ion 39 uA (tt)
Mpp osp sgn source vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: light junction on osp, Ion 39 uA (tt)

* HALF STEP
* Always on, so codes 31 and 32 sit one step apart around zero.
Mhn1 hn vbn vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: two in series give 1.0 uA, half of 2.1 (tt)
Mhn2 sink vbn hn vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: two in series give 1.0 uA, half of 2.1 (tt)
Mhp1 hp vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: two in series give 1.0 uA, half of 2.1 (tt)
Mhp2 source vbp hp vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: two in series give 1.0 uA, half of 2.1 (tt)

* BIT 0
* Magnitude bit m0 is code0 for a positive code and its inverse for a negative one.
Mxp0 m0 cb5 code0 vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, 3 gate fins on m0
Mxn0 m0 code5 code0 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, 3 gate fins on m0
Myp0 m0 code5 cb0 vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, 3 gate fins on m0
Myn0 m0 cb5 cb0 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, 3 gate fins on m0
Mj0p mb0 m0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static, 1 gate fin on mb0
Mj0n mb0 m0 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static, 1 gate fin on mb0
Msn0 tn0 vbn vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: 1 unit, 2.1 uA at 2.1 uA/fin (tt)
Mwn0 sink m0 tn0 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin as the sink: same uA/fin, same switch drop
Msp0 tp0 vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: 1 unit, 2.1 uA at 2.1 uA/fin (tt)
Mwp0 source mb0 tp0 vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin as the source: same uA/fin, same switch drop

* BIT 1
Mxp1 m1 cb5 code1 vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, 4 gate fins on m1
Mxn1 m1 code5 code1 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, 4 gate fins on m1
Myp1 m1 code5 cb1 vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, 4 gate fins on m1
Myn1 m1 cb5 cb1 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, 4 gate fins on m1
Mj1p mb1 m1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static, 2 gate fins on mb1
Mj1n mb1 m1 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static, 2 gate fins on mb1
Msn1 tn1 vbn vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 2 units, 4.2 uA at 2.1 uA/fin (tt)
Mwn1 sink m1 tn1 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins as the sink: same uA/fin, same switch drop
Msp1 tp1 vbp vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 2 units, 4.2 uA at 2.1 uA/fin (tt)
Mwp1 source mb1 tp1 vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins as the source: same uA/fin, same switch drop

* BIT 2
Mxp2 m2 cb5 code2 vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, 6 gate fins on m2
Mxn2 m2 code5 code2 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, 6 gate fins on m2
Myp2 m2 code5 cb2 vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, 6 gate fins on m2
Myn2 m2 cb5 cb2 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, 6 gate fins on m2
Mj2p mb2 m2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static, 4 gate fins on mb2
Mj2n mb2 m2 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static, 4 gate fins on mb2
Msn2 tn2 vbn vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: 4 units, 8.4 uA at 2.1 uA/fin (tt)
Mwn2 sink m2 tn2 vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins as the sink: same uA/fin, same switch drop
Msp2 tp2 vbp vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: 4 units, 8.4 uA at 2.1 uA/fin (tt)
Mwp2 source mb2 tp2 vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins as the source: same uA/fin, same switch drop

* BIT 3
Mxp3 m3 cb5 code3 vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, 10 gate fins on m3
Mxn3 m3 code5 code3 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, 10 gate fins on m3
Myp3 m3 code5 cb3 vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, 10 gate fins on m3
Myn3 m3 cb5 cb3 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, 10 gate fins on m3
Mj3p mb3 m3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static, 8 gate fins on mb3
Mj3n mb3 m3 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static, 8 gate fins on mb3
Msn3 tn3 vbn vss vss nmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: 8 units, 16.8 uA at 2.1 uA/fin (tt)
Mwn3 sink m3 tn3 vss nmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins as the sink: same uA/fin, same switch drop
Msp3 tp3 vbp vdd vdd pmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: 8 units, 16.8 uA at 2.1 uA/fin (tt)
Mwp3 source mb3 tp3 vdd pmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins as the source: same uA/fin, same switch drop

* BIT 4
Mxp4 m4 cb5 code4 vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, 18 gate fins on m4
Mxn4 m4 code5 code4 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, 18 gate fins on m4
Myp4 m4 code5 cb4 vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, 18 gate fins on m4
Myn4 m4 cb5 cb4 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, 18 gate fins on m4
Mj4p mb4 m4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static, 16 gate fins on mb4
Mj4n mb4 m4 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static, 16 gate fins on mb4
Msn4 tn4 vbn vss vss nmos_lvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07 $ 16 fins: 16 units, 33.6 uA at 2.1 uA/fin (tt)
Mwn4 sink m4 tn4 vss nmos_lvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07 $ 16 fins as the sink: same uA/fin, same switch drop
Msp4 tp4 vbp vdd vdd pmos_lvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07 $ 16 fins: 16 units, 33.6 uA at 2.1 uA/fin (tt)
Mwp4 source mb4 tp4 vdd pmos_lvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07 $ 16 fins as the source: same uA/fin, same switch drop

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
