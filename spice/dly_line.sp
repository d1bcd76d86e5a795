.subckt dly_line_stage a y vdd vss
Mp1s x1 vss vdd vdd pmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins, gate on vss: twice the slvt fins, 147 uA at ss_hot
Mp1 m a x1 vdd pmos_slvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins slvt: Ion 2.39x from ss_hot to ff_cold, lvt 2.50x
Mn1 m a y1 vss nmos_slvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins slvt: Ion 2.06x from ss_hot to ff_cold, lvt 2.15x
Mn1s y1 vdd vss vss nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins, gate on vdd: twice the slvt fins, 177 uA at ss_hot
Mp2s x2 vss vdd vdd pmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins, gate on vss: twice the slvt fins, 147 uA at ss_hot
Mp2 y m x2 vdd pmos_slvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins slvt: 11 fins on each tap, fanout 1.8
Mn2 y m y2 vss nmos_slvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins slvt: 11 fins on each tap, fanout 1.8
Mn2s y2 vdd vss vss nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins, gate on vdd: twice the slvt fins, 177 uA at ss_hot
Cw_m m vss {0.15f*cp_scale*wire_scale}
.ends dly_line_stage

.subckt dly_line_tinv a en en_b y vdd vss
Mp x a vdd vdd pmos_slvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins slvt: p:n 3:2, Ion 86/68 uA at ss_hot
Mpe y en_b x vdd pmos_slvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins slvt: select, in series with Mp
Mne y en z vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins slvt: select, in series with Mn
Mn z a vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins slvt: 5 fins on each tap, drives up to 20
.ends dly_line_tinv

.subckt dly_line_inv a y vdd vss
Mp y a vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, worst load 26 fins, 43 ps at ss_hot
Mn y a vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, worst load 26 fins, 43 ps at ss_hot
.ends dly_line_inv

.subckt dly_line_nand3 a b c y vdd vss
Mpa y a vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Mpb y b vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Mpc y c vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Mna y a x1 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Mnb x1 b x2 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Mnc x2 c vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
.ends dly_line_nand3

.subckt dly_line_nand2 a b y vdd vss
Mpa y a vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Mpb y b vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Mna y a x1 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Mnb x1 b vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
.ends dly_line_nand2

.subckt dly_line_aoi22 a1 a2 b1 b2 y vdd vss
Mpa1 x a1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Mpa2 x a2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Mpb1 y b1 x vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Mpb2 y b2 x vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Mna1 y a1 xa vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Mna2 xa a2 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Mnb1 y b1 xb vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Mnb2 xb b2 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
.ends dly_line_aoi22

.subckt dly_line clk tap0 tap1 tap2 tap3 early late vdd vss
* INPUT BUFFER
Xbuf clk t0 vdd vss dly_line_stage

* TAPS
Xtap0 t0 t1 vdd vss dly_line_stage
Xtap1 t1 t2 vdd vss dly_line_stage
Xtap2 t2 t3 vdd vss dly_line_stage
Xtap3 t3 t4 vdd vss dly_line_stage
Xtap4 t4 t5 vdd vss dly_line_stage
Xtap5 t5 t6 vdd vss dly_line_stage
Xtap6 t6 t7 vdd vss dly_line_stage
Xtap7 t7 t8 vdd vss dly_line_stage
Xtap8 t8 t9 vdd vss dly_line_stage
Xtap9 t9 t10 vdd vss dly_line_stage
Xtap10 t10 t11 vdd vss dly_line_stage
Xtap11 t11 t12 vdd vss dly_line_stage
Xtap12 t12 t13 vdd vss dly_line_stage
Xtap13 t13 t14 vdd vss dly_line_stage
Xtap14 t14 t15 vdd vss dly_line_stage
Xtap15 t15 t16 vdd vss dly_line_stage
* the last tap sees the same load as the others
Xend t16 t17 vdd vss dly_line_stage
Cw_t0 t0 vss {0.15f*cp_scale*wire_scale}
Cw_t1 t1 vss {0.15f*cp_scale*wire_scale}
Cw_t2 t2 vss {0.15f*cp_scale*wire_scale}
Cw_t3 t3 vss {0.15f*cp_scale*wire_scale}
Cw_t4 t4 vss {0.15f*cp_scale*wire_scale}
Cw_t5 t5 vss {0.15f*cp_scale*wire_scale}
Cw_t6 t6 vss {0.15f*cp_scale*wire_scale}
Cw_t7 t7 vss {0.15f*cp_scale*wire_scale}
Cw_t8 t8 vss {0.15f*cp_scale*wire_scale}
Cw_t9 t9 vss {0.15f*cp_scale*wire_scale}
Cw_t10 t10 vss {0.15f*cp_scale*wire_scale}
Cw_t11 t11 vss {0.15f*cp_scale*wire_scale}
Cw_t12 t12 vss {0.15f*cp_scale*wire_scale}
Cw_t13 t13 vss {0.15f*cp_scale*wire_scale}
Cw_t14 t14 vss {0.15f*cp_scale*wire_scale}
Cw_t15 t15 vss {0.15f*cp_scale*wire_scale}
Cw_t16 t16 vss {0.15f*cp_scale*wire_scale}
Cw_t17 t17 vss {0.15f*cp_scale*wire_scale}

* TAP DECODE
Xkinv0 tap0 k0_b vdd vss dly_line_inv
Xkinv1 tap1 k1_b vdd vss dly_line_inv
Xkinv2 tap2 k2_b vdd vss dly_line_inv
Xkinv3 tap3 k3_b vdd vss dly_line_inv
Cw_k0_b k0_b vss {0.15f*cp_scale*wire_scale}
Cw_k1_b k1_b vss {0.15f*cp_scale*wire_scale}
Cw_k2_b k2_b vss {0.15f*cp_scale*wire_scale}
Cw_k3_b k3_b vss {0.15f*cp_scale*wire_scale}
Xdec0 k1_b k2_b k3_b d0_b vdd vss dly_line_nand3
Xdinv0 d0_b d0 vdd vss dly_line_inv
Cw_d0_b d0_b vss {0.15f*cp_scale*wire_scale}
Cw_d0 d0 vss {0.15f*cp_scale*wire_scale}
Xdec1 tap1 k2_b k3_b d1_b vdd vss dly_line_nand3
Xdinv1 d1_b d1 vdd vss dly_line_inv
Cw_d1_b d1_b vss {0.15f*cp_scale*wire_scale}
Cw_d1 d1 vss {0.15f*cp_scale*wire_scale}
Xdec2 k1_b tap2 k3_b d2_b vdd vss dly_line_nand3
Xdinv2 d2_b d2 vdd vss dly_line_inv
Cw_d2_b d2_b vss {0.15f*cp_scale*wire_scale}
Cw_d2 d2 vss {0.15f*cp_scale*wire_scale}
Xdec3 tap1 tap2 k3_b d3_b vdd vss dly_line_nand3
Xdinv3 d3_b d3 vdd vss dly_line_inv
Cw_d3_b d3_b vss {0.15f*cp_scale*wire_scale}
Cw_d3 d3 vss {0.15f*cp_scale*wire_scale}
Xdec4 k1_b k2_b tap3 d4_b vdd vss dly_line_nand3
Xdinv4 d4_b d4 vdd vss dly_line_inv
Cw_d4_b d4_b vss {0.15f*cp_scale*wire_scale}
Cw_d4 d4 vss {0.15f*cp_scale*wire_scale}
Xdec5 tap1 k2_b tap3 d5_b vdd vss dly_line_nand3
Xdinv5 d5_b d5 vdd vss dly_line_inv
Cw_d5_b d5_b vss {0.15f*cp_scale*wire_scale}
Cw_d5 d5 vss {0.15f*cp_scale*wire_scale}
Xdec6 k1_b tap2 tap3 d6_b vdd vss dly_line_nand3
Xdinv6 d6_b d6 vdd vss dly_line_inv
Cw_d6_b d6_b vss {0.15f*cp_scale*wire_scale}
Cw_d6 d6 vss {0.15f*cp_scale*wire_scale}
Xdec7 tap1 tap2 tap3 d7_b vdd vss dly_line_nand3
Xdinv7 d7_b d7 vdd vss dly_line_inv
Cw_d7_b d7_b vss {0.15f*cp_scale*wire_scale}
Cw_d7 d7 vss {0.15f*cp_scale*wire_scale}
Xsa0 d0 k0_b sa0_b vdd vss dly_line_nand2
Xsa1 d1 k0_b d0 tap0 sa1_b vdd vss dly_line_aoi22
Xsa2 d2 k0_b d1 tap0 sa2_b vdd vss dly_line_aoi22
Xsa3 d3 k0_b d2 tap0 sa3_b vdd vss dly_line_aoi22
Xsa4 d4 k0_b d3 tap0 sa4_b vdd vss dly_line_aoi22
Xsa5 d5 k0_b d4 tap0 sa5_b vdd vss dly_line_aoi22
Xsa6 d6 k0_b d5 tap0 sa6_b vdd vss dly_line_aoi22
Xsa7 d7 k0_b d6 tap0 sa7_b vdd vss dly_line_aoi22
Xsa8 d7 tap0 sa8_b vdd vss dly_line_nand2
Xsainv0 sa0_b sa0 vdd vss dly_line_inv
Cw_sa0_b sa0_b vss {0.15f*cp_scale*wire_scale}
Cw_sa0 sa0 vss {0.15f*cp_scale*wire_scale}
Xsainv1 sa1_b sa1 vdd vss dly_line_inv
Cw_sa1_b sa1_b vss {0.15f*cp_scale*wire_scale}
Cw_sa1 sa1 vss {0.15f*cp_scale*wire_scale}
Xsainv2 sa2_b sa2 vdd vss dly_line_inv
Cw_sa2_b sa2_b vss {0.15f*cp_scale*wire_scale}
Cw_sa2 sa2 vss {0.15f*cp_scale*wire_scale}
Xsainv3 sa3_b sa3 vdd vss dly_line_inv
Cw_sa3_b sa3_b vss {0.15f*cp_scale*wire_scale}
Cw_sa3 sa3 vss {0.15f*cp_scale*wire_scale}
Xsainv4 sa4_b sa4 vdd vss dly_line_inv
Cw_sa4_b sa4_b vss {0.15f*cp_scale*wire_scale}
Cw_sa4 sa4 vss {0.15f*cp_scale*wire_scale}
Xsainv5 sa5_b sa5 vdd vss dly_line_inv
Cw_sa5_b sa5_b vss {0.15f*cp_scale*wire_scale}
Cw_sa5 sa5 vss {0.15f*cp_scale*wire_scale}
Xsainv6 sa6_b sa6 vdd vss dly_line_inv
Cw_sa6_b sa6_b vss {0.15f*cp_scale*wire_scale}
Cw_sa6 sa6 vss {0.15f*cp_scale*wire_scale}
Xsainv7 sa7_b sa7 vdd vss dly_line_inv
Cw_sa7_b sa7_b vss {0.15f*cp_scale*wire_scale}
Cw_sa7 sa7 vss {0.15f*cp_scale*wire_scale}
Xsainv8 sa8_b sa8 vdd vss dly_line_inv
Cw_sa8_b sa8_b vss {0.15f*cp_scale*wire_scale}
Cw_sa8 sa8 vss {0.15f*cp_scale*wire_scale}

* EVEN MUX A AND ODD MUX B
Xma0 t0 sa0 sa0_b mux_a vdd vss dly_line_tinv
Xma1 t2 sa1 sa1_b mux_a vdd vss dly_line_tinv
Xma2 t4 sa2 sa2_b mux_a vdd vss dly_line_tinv
Xma3 t6 sa3 sa3_b mux_a vdd vss dly_line_tinv
Xma4 t8 sa4 sa4_b mux_a vdd vss dly_line_tinv
Xma5 t10 sa5 sa5_b mux_a vdd vss dly_line_tinv
Xma6 t12 sa6 sa6_b mux_a vdd vss dly_line_tinv
Xma7 t14 sa7 sa7_b mux_a vdd vss dly_line_tinv
Xma8 t16 sa8 sa8_b mux_a vdd vss dly_line_tinv
Xmb0 t1 d0 d0_b mux_b vdd vss dly_line_tinv
Xmb1 t3 d1 d1_b mux_b vdd vss dly_line_tinv
Xmb2 t5 d2 d2_b mux_b vdd vss dly_line_tinv
Xmb3 t7 d3 d3_b mux_b vdd vss dly_line_tinv
Xmb4 t9 d4 d4_b mux_b vdd vss dly_line_tinv
Xmb5 t11 d5 d5_b mux_b vdd vss dly_line_tinv
Xmb6 t13 d6 d6_b mux_b vdd vss dly_line_tinv
Xmb7 t15 d7 d7_b mux_b vdd vss dly_line_tinv
* odd mux gets a ninth, idle leg so both mux nodes carry the same drains
Xmb8 t17 vss vdd mux_b vdd vss dly_line_tinv
Cw_mux_a mux_a vss {0.15f*cp_scale*wire_scale}
Cw_mux_b mux_b vss {0.15f*cp_scale*wire_scale}

* PARITY SWAP
Xse_a mux_a k0_b tap0 early vdd vss dly_line_tinv
Xse_b mux_b tap0 k0_b early vdd vss dly_line_tinv
Xsl_b mux_b k0_b tap0 late vdd vss dly_line_tinv
Xsl_a mux_a tap0 k0_b late vdd vss dly_line_tinv
Cw_early early vss {0.15f*cp_scale*wire_scale}
Cw_late late vss {0.15f*cp_scale*wire_scale}
.ends dly_line
