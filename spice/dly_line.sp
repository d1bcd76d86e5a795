.subckt dly_line_inv a y vdd vss
Mp y a vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, at most 9 fins of load
Mn y a vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, at most 9 fins of load
.ends dly_line_inv

.subckt dly_line_inv2 a y vdd vss
Mp y a vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: tap parity path, about 6 fins of load
Mn y a vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: tap parity path, about 6 fins of load
.ends dly_line_inv2

.subckt dly_line_nand3 a b c y vdd vss
Mpa y a vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Mpb y b vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Mpc y c vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Mna y a x1 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Mnb x1 b x2 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Mnc x2 c vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Cw_x1 x1 vss {0.15f*cp_scale*wire_scale}
Cw_x2 x2 vss {0.15f*cp_scale*wire_scale}
.ends dly_line_nand3

.subckt dly_line_nand2 a b y vdd vss
Mpa y a vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Mpb y b vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Mna y a x1 vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Mnb x1 b vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static decode, 5 fins of load
Cw_x1 x1 vss {0.15f*cp_scale*wire_scale}
.ends dly_line_nand2

* a1 a2 b1 b2 -> y = !(a1 & a2 | b1 & b2)
.subckt dly_line_aoi22 a1 a2 b1 b2 y vdd vss
Mpa1 x a1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: tap parity, about 60 ps from a tap bit to odd at ss_hot
Mpa2 x a2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: tap parity, about 60 ps from a tap bit to odd at ss_hot
Mpb1 y b1 x vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: tap parity, about 60 ps from a tap bit to odd at ss_hot
Mpb2 y b2 x vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: tap parity, about 60 ps from a tap bit to odd at ss_hot
Mna1 y a1 xa vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: tap parity, about 60 ps from a tap bit to odd at ss_hot
Mna2 xa a2 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: tap parity, about 60 ps from a tap bit to odd at ss_hot
Mnb1 y b1 xb vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: tap parity, about 60 ps from a tap bit to odd at ss_hot
Mnb2 xb b2 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: tap parity, about 60 ps from a tap bit to odd at ss_hot
Cw_x x vss {0.15f*cp_scale*wire_scale}
Cw_xa xa vss {0.15f*cp_scale*wire_scale}
Cw_xb xb vss {0.15f*cp_scale*wire_scale}
.ends dly_line_aoi22

.subckt dly_line_slow a y vdd vss
Mp y a vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: slow select edge, 8 fins of gate load
Mn y a vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: slow select edge, 8 fins of gate load
Mcp vdd y vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: gate load, about 3 FO4 a stage
Mcn vss y vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: gate load, about 3 FO4 a stage
.ends dly_line_slow

.subckt dly_line_tap a y vdd vss
Mp y a vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 12 gate fins of load, 13 ps a tap at ss_hot
Mn y a vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 12 gate fins of load, 7 ps a tap at ff_cold
.ends dly_line_tap

.subckt dly_line_couple a y vdd vss
Mp y a vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: half the tap inverter, holds the halves together
Mn y a vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: half the tap inverter, holds the halves together
.ends dly_line_couple

.subckt dly_line_tinv a en en_b y vdd vss
Mp x a vdd vdd pmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: p:n 3:2 keeps the mux swing centred at ss_hot
Mpe y en_b x vdd pmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: select, in series with Mp
Mne y en z vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: select, in series with Mn
Mn z a vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: one leg of nine on, the mux node only drives its buffer
Cw_x x vss {0.15f*cp_scale*wire_scale}
Cw_z z vss {0.15f*cp_scale*wire_scale}
.ends dly_line_tinv

.subckt dly_line clk clk_b tap0 tap1 tap2 tap3 early early_b late late_b odd vdd vss
* INPUT BUFFERS
Mpia a0 clk vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: drives the first tap like a tap
Mnia a0 clk vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: drives the first tap like a tap
Mpib b0 clk_b vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: drives the first tap like a tap
Mnib b0 clk_b vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: drives the first tap like a tap

* TAPS
* Each tap is one inverter a half. The clk-phase tap k is b<k> for even k and a<k> for odd k.
Xta1 a0 a1 vdd vss dly_line_tap
Xtb1 b0 b1 vdd vss dly_line_tap
Xta2 a1 a2 vdd vss dly_line_tap
Xtb2 b1 b2 vdd vss dly_line_tap
Xta3 a2 a3 vdd vss dly_line_tap
Xtb3 b2 b3 vdd vss dly_line_tap
Xta4 a3 a4 vdd vss dly_line_tap
Xtb4 b3 b4 vdd vss dly_line_tap
Xta5 a4 a5 vdd vss dly_line_tap
Xtb5 b4 b5 vdd vss dly_line_tap
Xta6 a5 a6 vdd vss dly_line_tap
Xtb6 b5 b6 vdd vss dly_line_tap
Xta7 a6 a7 vdd vss dly_line_tap
Xtb7 b6 b7 vdd vss dly_line_tap
Xta8 a7 a8 vdd vss dly_line_tap
Xtb8 b7 b8 vdd vss dly_line_tap
Xta9 a8 a9 vdd vss dly_line_tap
Xtb9 b8 b9 vdd vss dly_line_tap
Xta10 a9 a10 vdd vss dly_line_tap
Xtb10 b9 b10 vdd vss dly_line_tap
Xta11 a10 a11 vdd vss dly_line_tap
Xtb11 b10 b11 vdd vss dly_line_tap
Xta12 a11 a12 vdd vss dly_line_tap
Xtb12 b11 b12 vdd vss dly_line_tap
Xta13 a12 a13 vdd vss dly_line_tap
Xtb13 b12 b13 vdd vss dly_line_tap
Xta14 a13 a14 vdd vss dly_line_tap
Xtb14 b13 b14 vdd vss dly_line_tap
Xta15 a14 a15 vdd vss dly_line_tap
Xtb15 b14 b15 vdd vss dly_line_tap
Xta16 a15 a16 vdd vss dly_line_tap
Xtb16 b15 b16 vdd vss dly_line_tap
Xta17 a16 a17 vdd vss dly_line_tap
Xtb17 b16 b17 vdd vss dly_line_tap

* CROSS-COUPLING
Xcab0 a0 b0 vdd vss dly_line_couple
Xcba0 b0 a0 vdd vss dly_line_couple
Xcab1 a1 b1 vdd vss dly_line_couple
Xcba1 b1 a1 vdd vss dly_line_couple
Xcab2 a2 b2 vdd vss dly_line_couple
Xcba2 b2 a2 vdd vss dly_line_couple
Xcab3 a3 b3 vdd vss dly_line_couple
Xcba3 b3 a3 vdd vss dly_line_couple
Xcab4 a4 b4 vdd vss dly_line_couple
Xcba4 b4 a4 vdd vss dly_line_couple
Xcab5 a5 b5 vdd vss dly_line_couple
Xcba5 b5 a5 vdd vss dly_line_couple
Xcab6 a6 b6 vdd vss dly_line_couple
Xcba6 b6 a6 vdd vss dly_line_couple
Xcab7 a7 b7 vdd vss dly_line_couple
Xcba7 b7 a7 vdd vss dly_line_couple
Xcab8 a8 b8 vdd vss dly_line_couple
Xcba8 b8 a8 vdd vss dly_line_couple
Xcab9 a9 b9 vdd vss dly_line_couple
Xcba9 b9 a9 vdd vss dly_line_couple
Xcab10 a10 b10 vdd vss dly_line_couple
Xcba10 b10 a10 vdd vss dly_line_couple
Xcab11 a11 b11 vdd vss dly_line_couple
Xcba11 b11 a11 vdd vss dly_line_couple
Xcab12 a12 b12 vdd vss dly_line_couple
Xcba12 b12 a12 vdd vss dly_line_couple
Xcab13 a13 b13 vdd vss dly_line_couple
Xcba13 b13 a13 vdd vss dly_line_couple
Xcab14 a14 b14 vdd vss dly_line_couple
Xcba14 b14 a14 vdd vss dly_line_couple
Xcab15 a15 b15 vdd vss dly_line_couple
Xcba15 b15 a15 vdd vss dly_line_couple
Xcab16 a16 b16 vdd vss dly_line_couple
Xcba16 b16 a16 vdd vss dly_line_couple
Xcab17 a17 b17 vdd vss dly_line_couple
Xcba17 b17 a17 vdd vss dly_line_couple
Cw_a0 a0 vss {0.15f*cp_scale*wire_scale}
Cw_b0 b0 vss {0.15f*cp_scale*wire_scale}
Cw_a1 a1 vss {0.15f*cp_scale*wire_scale}
Cw_b1 b1 vss {0.15f*cp_scale*wire_scale}
Cw_a2 a2 vss {0.15f*cp_scale*wire_scale}
Cw_b2 b2 vss {0.15f*cp_scale*wire_scale}
Cw_a3 a3 vss {0.15f*cp_scale*wire_scale}
Cw_b3 b3 vss {0.15f*cp_scale*wire_scale}
Cw_a4 a4 vss {0.15f*cp_scale*wire_scale}
Cw_b4 b4 vss {0.15f*cp_scale*wire_scale}
Cw_a5 a5 vss {0.15f*cp_scale*wire_scale}
Cw_b5 b5 vss {0.15f*cp_scale*wire_scale}
Cw_a6 a6 vss {0.15f*cp_scale*wire_scale}
Cw_b6 b6 vss {0.15f*cp_scale*wire_scale}
Cw_a7 a7 vss {0.15f*cp_scale*wire_scale}
Cw_b7 b7 vss {0.15f*cp_scale*wire_scale}
Cw_a8 a8 vss {0.15f*cp_scale*wire_scale}
Cw_b8 b8 vss {0.15f*cp_scale*wire_scale}
Cw_a9 a9 vss {0.15f*cp_scale*wire_scale}
Cw_b9 b9 vss {0.15f*cp_scale*wire_scale}
Cw_a10 a10 vss {0.15f*cp_scale*wire_scale}
Cw_b10 b10 vss {0.15f*cp_scale*wire_scale}
Cw_a11 a11 vss {0.15f*cp_scale*wire_scale}
Cw_b11 b11 vss {0.15f*cp_scale*wire_scale}
Cw_a12 a12 vss {0.15f*cp_scale*wire_scale}
Cw_b12 b12 vss {0.15f*cp_scale*wire_scale}
Cw_a13 a13 vss {0.15f*cp_scale*wire_scale}
Cw_b13 b13 vss {0.15f*cp_scale*wire_scale}
Cw_a14 a14 vss {0.15f*cp_scale*wire_scale}
Cw_b14 b14 vss {0.15f*cp_scale*wire_scale}
Cw_a15 a15 vss {0.15f*cp_scale*wire_scale}
Cw_b15 b15 vss {0.15f*cp_scale*wire_scale}
Cw_a16 a16 vss {0.15f*cp_scale*wire_scale}
Cw_b16 b16 vss {0.15f*cp_scale*wire_scale}
Cw_a17 a17 vss {0.15f*cp_scale*wire_scale}
Cw_b17 b17 vss {0.15f*cp_scale*wire_scale}
* the last stage only loads tap 16 like the others
Xenda a17 a18 vdd vss dly_line_tap
Xendb b17 b18 vdd vss dly_line_tap
Cw_a18 a18 vss {0.15f*cp_scale*wire_scale}
Cw_b18 b18 vss {0.15f*cp_scale*wire_scale}

* TAP DECODE
* tap3 to tap0 are the Gray code of the tap index, and tap3 to tap1 the Gray code of the odd
* tap's pair index.
Xkinv0 tap0 k0_b vdd vss dly_line_inv2
Cw_k0_b k0_b vss {0.15f*cp_scale*wire_scale}
Xkinv1 tap1 k1_b vdd vss dly_line_inv2
Cw_k1_b k1_b vss {0.15f*cp_scale*wire_scale}
Xkinv2 tap2 k2_b vdd vss dly_line_inv2
Cw_k2_b k2_b vss {0.15f*cp_scale*wire_scale}
Xkinv3 tap3 k3_b vdd vss dly_line_inv2
Cw_k3_b k3_b vss {0.15f*cp_scale*wire_scale}
Xx32 tap3 tap2 k3_b k2_b x32 vdd vss dly_line_aoi22
Xx10 tap1 tap0 k1_b k0_b x10 vdd vss dly_line_aoi22
Xx32i x32 x32_b vdd vss dly_line_inv2
Xx10i x10 x10_b vdd vss dly_line_inv2
Xodd x32 x10 x32_b x10_b odd_x vdd vss dly_line_aoi22
Mpob odd_xb odd_x vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 8 fins of load, FO2
Mnob odd_xb odd_x vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 8 fins of load, FO2
Mpo odd odd_xb vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: drives the pi4 decode, about 20 fins with the route
Mno odd odd_xb vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: drives the pi4 decode, about 20 fins with the route
Cw_odd_x odd_x vss {0.15f*cp_scale*wire_scale}
Cw_odd_xb odd_xb vss {0.15f*cp_scale*wire_scale}
Cw_x32 x32 vss {0.15f*cp_scale*wire_scale}
Cw_x10 x10 vss {0.15f*cp_scale*wire_scale}
Cw_x32_b x32_b vss {0.15f*cp_scale*wire_scale}
Cw_x10_b x10_b vss {0.15f*cp_scale*wire_scale}
Cw_odd odd vss {0.15f*cp_scale*wire_scale}
* The mux selects follow the code three slow stages late, after pi4 has taken the weight
* off a tap and before it puts weight back on one.
Xkd0 k0_b kd0 vdd vss dly_line_slow
Xkdd0 kd0 kdd0 vdd vss dly_line_slow
Xkddd0 kdd0 m0 vdd vss dly_line_slow
Xkdi0 m0 m0_b vdd vss dly_line_inv
Cw_kdd0 kdd0 vss {0.15f*cp_scale*wire_scale}
Cw_kd0 kd0 vss {0.15f*cp_scale*wire_scale}
Cw_m0 m0 vss {0.15f*cp_scale*wire_scale}
Cw_m0_b m0_b vss {0.15f*cp_scale*wire_scale}
Xkd1 k1_b kd1 vdd vss dly_line_slow
Xkdd1 kd1 kdd1 vdd vss dly_line_slow
Xkddd1 kdd1 m1 vdd vss dly_line_slow
Xkdi1 m1 m1_b vdd vss dly_line_inv
Cw_kdd1 kdd1 vss {0.15f*cp_scale*wire_scale}
Cw_kd1 kd1 vss {0.15f*cp_scale*wire_scale}
Cw_m1 m1 vss {0.15f*cp_scale*wire_scale}
Cw_m1_b m1_b vss {0.15f*cp_scale*wire_scale}
Xkd2 k2_b kd2 vdd vss dly_line_slow
Xkdd2 kd2 kdd2 vdd vss dly_line_slow
Xkddd2 kdd2 m2 vdd vss dly_line_slow
Xkdi2 m2 m2_b vdd vss dly_line_inv
Cw_kdd2 kdd2 vss {0.15f*cp_scale*wire_scale}
Cw_kd2 kd2 vss {0.15f*cp_scale*wire_scale}
Cw_m2 m2 vss {0.15f*cp_scale*wire_scale}
Cw_m2_b m2_b vss {0.15f*cp_scale*wire_scale}
Xkd3 k3_b kd3 vdd vss dly_line_slow
Xkdd3 kd3 kdd3 vdd vss dly_line_slow
Xkddd3 kdd3 m3 vdd vss dly_line_slow
Xkdi3 m3 m3_b vdd vss dly_line_inv
Cw_kdd3 kdd3 vss {0.15f*cp_scale*wire_scale}
Cw_kd3 kd3 vss {0.15f*cp_scale*wire_scale}
Cw_m3 m3 vss {0.15f*cp_scale*wire_scale}
Cw_m3_b m3_b vss {0.15f*cp_scale*wire_scale}
Xdec0 m3_b m2_b m1_b d0_b vdd vss dly_line_nand3
Xdinv0 d0_b d0 vdd vss dly_line_inv
Cw_d0_b d0_b vss {0.15f*cp_scale*wire_scale}
Cw_d0 d0 vss {0.15f*cp_scale*wire_scale}
Xdec1 m3_b m2_b m1 d1_b vdd vss dly_line_nand3
Xdinv1 d1_b d1 vdd vss dly_line_inv
Cw_d1_b d1_b vss {0.15f*cp_scale*wire_scale}
Cw_d1 d1 vss {0.15f*cp_scale*wire_scale}
Xdec2 m3_b m2 m1 d2_b vdd vss dly_line_nand3
Xdinv2 d2_b d2 vdd vss dly_line_inv
Cw_d2_b d2_b vss {0.15f*cp_scale*wire_scale}
Cw_d2 d2 vss {0.15f*cp_scale*wire_scale}
Xdec3 m3_b m2 m1_b d3_b vdd vss dly_line_nand3
Xdinv3 d3_b d3 vdd vss dly_line_inv
Cw_d3_b d3_b vss {0.15f*cp_scale*wire_scale}
Cw_d3 d3 vss {0.15f*cp_scale*wire_scale}
Xdec4 m3 m2 m1_b d4_b vdd vss dly_line_nand3
Xdinv4 d4_b d4 vdd vss dly_line_inv
Cw_d4_b d4_b vss {0.15f*cp_scale*wire_scale}
Cw_d4 d4 vss {0.15f*cp_scale*wire_scale}
Xdec5 m3 m2 m1 d5_b vdd vss dly_line_nand3
Xdinv5 d5_b d5 vdd vss dly_line_inv
Cw_d5_b d5_b vss {0.15f*cp_scale*wire_scale}
Cw_d5 d5 vss {0.15f*cp_scale*wire_scale}
Xdec6 m3 m2_b m1 d6_b vdd vss dly_line_nand3
Xdinv6 d6_b d6 vdd vss dly_line_inv
Cw_d6_b d6_b vss {0.15f*cp_scale*wire_scale}
Cw_d6 d6 vss {0.15f*cp_scale*wire_scale}
Xdec7 m3 m2_b m1_b d7_b vdd vss dly_line_nand3
Xdinv7 d7_b d7 vdd vss dly_line_inv
Cw_d7_b d7_b vss {0.15f*cp_scale*wire_scale}
Cw_d7 d7 vss {0.15f*cp_scale*wire_scale}
* Even tap 2j serves taps 2j-1 and 2j, whose Gray words differ in one bit, so its select
* leaves that bit out and holds still while the tap moves between them.
Xsa0 m3_b m2_b m1_b sx0_b vdd vss dly_line_nand3
Xsx0 sx0_b sx0 vdd vss dly_line_inv
Xsb0 sx0 m0_b se0_b vdd vss dly_line_nand2
Cw_sx0_b sx0_b vss {0.15f*cp_scale*wire_scale}
Cw_sx0 sx0 vss {0.15f*cp_scale*wire_scale}
Xsa1 m3_b m2_b m0 se1_b vdd vss dly_line_nand3
Xsa2 m3_b m1 m0_b se2_b vdd vss dly_line_nand3
Xsa3 m3_b m2 m0 se3_b vdd vss dly_line_nand3
Xsa4 m2 m1_b m0_b se4_b vdd vss dly_line_nand3
Xsa5 m3 m2 m0 se5_b vdd vss dly_line_nand3
Xsa6 m3 m1 m0_b se6_b vdd vss dly_line_nand3
Xsa7 m3 m2_b m0 se7_b vdd vss dly_line_nand3
Xsa8 m3 m2_b m1_b sx8_b vdd vss dly_line_nand3
Xsx8 sx8_b sx8 vdd vss dly_line_inv
Xsb8 sx8 m0_b se8_b vdd vss dly_line_nand2
Cw_sx8_b sx8_b vss {0.15f*cp_scale*wire_scale}
Cw_sx8 sx8 vss {0.15f*cp_scale*wire_scale}
Xsainv0 se0_b se0 vdd vss dly_line_inv
Cw_se0_b se0_b vss {0.15f*cp_scale*wire_scale}
Cw_se0 se0 vss {0.15f*cp_scale*wire_scale}
Xsainv1 se1_b se1 vdd vss dly_line_inv
Cw_se1_b se1_b vss {0.15f*cp_scale*wire_scale}
Cw_se1 se1 vss {0.15f*cp_scale*wire_scale}
Xsainv2 se2_b se2 vdd vss dly_line_inv
Cw_se2_b se2_b vss {0.15f*cp_scale*wire_scale}
Cw_se2 se2 vss {0.15f*cp_scale*wire_scale}
Xsainv3 se3_b se3 vdd vss dly_line_inv
Cw_se3_b se3_b vss {0.15f*cp_scale*wire_scale}
Cw_se3 se3 vss {0.15f*cp_scale*wire_scale}
Xsainv4 se4_b se4 vdd vss dly_line_inv
Cw_se4_b se4_b vss {0.15f*cp_scale*wire_scale}
Cw_se4 se4 vss {0.15f*cp_scale*wire_scale}
Xsainv5 se5_b se5 vdd vss dly_line_inv
Cw_se5_b se5_b vss {0.15f*cp_scale*wire_scale}
Cw_se5 se5 vss {0.15f*cp_scale*wire_scale}
Xsainv6 se6_b se6 vdd vss dly_line_inv
Cw_se6_b se6_b vss {0.15f*cp_scale*wire_scale}
Cw_se6 se6 vss {0.15f*cp_scale*wire_scale}
Xsainv7 se7_b se7 vdd vss dly_line_inv
Cw_se7_b se7_b vss {0.15f*cp_scale*wire_scale}
Cw_se7 se7 vss {0.15f*cp_scale*wire_scale}
Xsainv8 se8_b se8 vdd vss dly_line_inv
Cw_se8_b se8_b vss {0.15f*cp_scale*wire_scale}
Cw_se8 se8 vss {0.15f*cp_scale*wire_scale}

* EVEN AND ODD TAP MUXES
Xep0 b0 se0 se0_b mux_ep vdd vss dly_line_tinv
Xen0 a0 se0 se0_b mux_en vdd vss dly_line_tinv
Xep1 b2 se1 se1_b mux_ep vdd vss dly_line_tinv
Xen1 a2 se1 se1_b mux_en vdd vss dly_line_tinv
Xep2 b4 se2 se2_b mux_ep vdd vss dly_line_tinv
Xen2 a4 se2 se2_b mux_en vdd vss dly_line_tinv
Xep3 b6 se3 se3_b mux_ep vdd vss dly_line_tinv
Xen3 a6 se3 se3_b mux_en vdd vss dly_line_tinv
Xep4 b8 se4 se4_b mux_ep vdd vss dly_line_tinv
Xen4 a8 se4 se4_b mux_en vdd vss dly_line_tinv
Xep5 b10 se5 se5_b mux_ep vdd vss dly_line_tinv
Xen5 a10 se5 se5_b mux_en vdd vss dly_line_tinv
Xep6 b12 se6 se6_b mux_ep vdd vss dly_line_tinv
Xen6 a12 se6 se6_b mux_en vdd vss dly_line_tinv
Xep7 b14 se7 se7_b mux_ep vdd vss dly_line_tinv
Xen7 a14 se7 se7_b mux_en vdd vss dly_line_tinv
Xep8 b16 se8 se8_b mux_ep vdd vss dly_line_tinv
Xen8 a16 se8 se8_b mux_en vdd vss dly_line_tinv
Xlp0 a1 d0 d0_b mux_lp vdd vss dly_line_tinv
Xln0 b1 d0 d0_b mux_ln vdd vss dly_line_tinv
Xlp1 a3 d1 d1_b mux_lp vdd vss dly_line_tinv
Xln1 b3 d1 d1_b mux_ln vdd vss dly_line_tinv
Xlp2 a5 d2 d2_b mux_lp vdd vss dly_line_tinv
Xln2 b5 d2 d2_b mux_ln vdd vss dly_line_tinv
Xlp3 a7 d3 d3_b mux_lp vdd vss dly_line_tinv
Xln3 b7 d3 d3_b mux_ln vdd vss dly_line_tinv
Xlp4 a9 d4 d4_b mux_lp vdd vss dly_line_tinv
Xln4 b9 d4 d4_b mux_ln vdd vss dly_line_tinv
Xlp5 a11 d5 d5_b mux_lp vdd vss dly_line_tinv
Xln5 b11 d5 d5_b mux_ln vdd vss dly_line_tinv
Xlp6 a13 d6 d6_b mux_lp vdd vss dly_line_tinv
Xln6 b13 d6 d6_b mux_ln vdd vss dly_line_tinv
Xlp7 a15 d7 d7_b mux_lp vdd vss dly_line_tinv
Xln7 b15 d7 d7_b mux_ln vdd vss dly_line_tinv
* the odd muxes get a ninth, idle leg so all four mux nodes carry the same drains
Xlp8 a17 vss vdd mux_lp vdd vss dly_line_tinv
Xln8 b17 vss vdd mux_ln vdd vss dly_line_tinv
Cw_mux_ep mux_ep vss {0.15f*cp_scale*wire_scale}
Cw_mux_en mux_en vss {0.15f*cp_scale*wire_scale}
Cw_mux_lp mux_lp vss {0.15f*cp_scale*wire_scale}
Cw_mux_ln mux_ln vss {0.15f*cp_scale*wire_scale}

* MUX BUFFERS
Mpearly early mux_ep vdd vdd pmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: four 2-fin pi4 legs, fanout 2.7, 0.75 FO4
Mnearly early mux_ep vss vss nmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: four 2-fin pi4 legs, fanout 2.7, 0.75 FO4
Mpearlyb early_b mux_en vdd vdd pmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: four 2-fin pi4 legs, fanout 2.7, 0.75 FO4
Mnearlyb early_b mux_en vss vss nmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: four 2-fin pi4 legs, fanout 2.7, 0.75 FO4
Mplate late mux_lp vdd vdd pmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: four 2-fin pi4 legs, fanout 2.7, 0.75 FO4
Mnlate late mux_lp vss vss nmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: four 2-fin pi4 legs, fanout 2.7, 0.75 FO4
Mplateb late_b mux_ln vdd vdd pmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: four 2-fin pi4 legs, fanout 2.7, 0.75 FO4
Mnlateb late_b mux_ln vss vss nmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: four 2-fin pi4 legs, fanout 2.7, 0.75 FO4
Cw_early early vss {0.15f*cp_scale*wire_scale}
Cw_early_b early_b vss {0.15f*cp_scale*wire_scale}
Cw_late late vss {0.15f*cp_scale*wire_scale}
Cw_late_b late_b vss {0.15f*cp_scale*wire_scale}
.ends dly_line
