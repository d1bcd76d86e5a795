.subckt pi4_inv a y vdd vss
Mp y a vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, at most 8 fins of load
Mn y a vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static code, at most 8 fins of load
.ends pi4_inv

.subckt pi4_inv2 a y vdd vss
Mp y a vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: leg enables, 8 fins of load
Mn y a vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: leg enables, 8 fins of load
.ends pi4_inv2

* y = !(a | b | c)
.subckt pi4_nor3 a b c y vdd vss
Mpa x1 a vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight decode, 4 fins of load
Mpb x2 b x1 vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight decode, 4 fins of load
Mpc y c x2 vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight decode, 4 fins of load
Mna y a vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight decode, 4 fins of load
Mnb y b vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight decode, 4 fins of load
Mnc y c vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight decode, 4 fins of load
Cw_x1 x1 vss {0.15f*cp_scale*wire_scale}
Cw_x2 x2 vss {0.15f*cp_scale*wire_scale}
.ends pi4_nor3

* y = !(a | b & c)
.subckt pi4_aoi21 a b c y vdd vss
Mpa x a vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight decode, 4 fins of load
Mpb y b x vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight decode, 4 fins of load
Mpc y c x vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight decode, 4 fins of load
Mna y a vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight decode, 4 fins of load
Mnb y b xn vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight decode, 4 fins of load
Mnc xn c vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight decode, 4 fins of load
Cw_x x vss {0.15f*cp_scale*wire_scale}
Cw_xn xn vss {0.15f*cp_scale*wire_scale}
.ends pi4_aoi21

* y = !(a & (b | c))
.subckt pi4_oai21 a b c y vdd vss
Mpa y a vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight decode, 4 fins of load
Mpb x b vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight decode, 4 fins of load
Mpc y c x vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight decode, 4 fins of load
Mna y a xn vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight decode, 4 fins of load
Mnb xn b vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight decode, 4 fins of load
Mnc xn c vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight decode, 4 fins of load
Cw_x x vss {0.15f*cp_scale*wire_scale}
Cw_xn xn vss {0.15f*cp_scale*wire_scale}
.ends pi4_oai21

* y = !(a & b & c)
.subckt pi4_nand3 a b c y vdd vss
Mpa y a vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight decode, 4 fins of load
Mpb y b vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight decode, 4 fins of load
Mpc y c vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight decode, 4 fins of load
Mna y a x1 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight decode, 4 fins of load
Mnb x1 b x2 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight decode, 4 fins of load
Mnc x2 c vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight decode, 4 fins of load
Cw_x1 x1 vss {0.15f*cp_scale*wire_scale}
Cw_x2 x2 vss {0.15f*cp_scale*wire_scale}
.ends pi4_nand3

.subckt pi4_slow a y vdd vss
Mp y a vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: slow enable edge, 8 fins of gate load
Mn y a vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: slow enable edge, 8 fins of gate load
Mcp vdd y vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: gate load, about 3 FO4 a stage
Mcn vss y vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: gate load, about 3 FO4 a stage
.ends pi4_slow

* y = !(a & b)
.subckt pi4_nand2 a b y vdd vss
Mpa y a vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: leg enables, 10 fins of load
Mpb y b vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: leg enables, 10 fins of load
Mna y a x1 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: leg enables, 10 fins of load
Mnb x1 b vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: leg enables, 10 fins of load
Cw_x1 x1 vss {0.15f*cp_scale*wire_scale}
.ends pi4_nand2

.subckt pi4_trim t en en_b vdd vss
Mg t en x vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: switch, one trim unit
Mh t en_b x vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: switch, one trim unit
Mk vss x vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: gate load, 2.7 ps a code at ss_hot
Mq vdd x vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: gate load, 2.7 ps a code at ss_hot
Cw_x x vss {0.15f*cp_scale*wire_scale}
.ends pi4_trim


.subckt pi4_leg a en en_b y vdd vss
Mp x a vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: a quarter of the mix, edge over two taps at ss_hot
Mpe y en_b x vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight select, in series with Mp
Mne y en z vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: weight select, in series with Mn
Mn z a vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: a quarter of the mix, edge over two taps at ss_hot
Cw_x x vss {0.15f*cp_scale*wire_scale}
Cw_z z vss {0.15f*cp_scale*wire_scale}
.ends pi4_leg

.subckt pi4 early early_b late late_b odd ph0 ph1 dcc0 dcc1 dcc2 dcc3 clk clk_b vdd vss route_um=15 load_ff=0
* WEIGHT DECODE
* ph1 ph0 is the Gray code of the phase, reflected on odd taps, so the weight on late is
* that phase plus one on odd taps. s0 to s3 give the weight as a thermometer code.
Xph0 ph0 ph0_b vdd vss pi4_inv
Xs0 ph1 ph0 odd s0_b vdd vss pi4_nor3
Xs1 ph1 ph0 odd s1_b vdd vss pi4_aoi21
Xs2 ph1 ph0_b odd s2_b vdd vss pi4_oai21
Xs3 ph1 ph0_b odd s3_b vdd vss pi4_nand3
Xsi0 s0_b s0 vdd vss pi4_inv2
Xsi1 s1_b s1 vdd vss pi4_inv2
Xsi2 s2_b s2 vdd vss pi4_inv2
Xsi3 s3_b s3 vdd vss pi4_inv2
Cw_ph0_b ph0_b vss {0.15f*cp_scale*wire_scale}
Cw_s0 s0 vss {0.15f*cp_scale*wire_scale}
Cw_s1 s1 vss {0.15f*cp_scale*wire_scale}
Cw_s2 s2 vss {0.15f*cp_scale*wire_scale}
Cw_s3 s3 vss {0.15f*cp_scale*wire_scale}
Cw_s0_b s0_b vss {0.15f*cp_scale*wire_scale}
Cw_s1_b s1_b vss {0.15f*cp_scale*wire_scale}
Cw_s2_b s2_b vss {0.15f*cp_scale*wire_scale}
Cw_s3_b s3_b vss {0.15f*cp_scale*wire_scale}


* LEG ENABLES
* Slot 0 joins late eight stages after the code but leaves it at once, and slot 3
* leaves late just as slowly but joins it at once. A tap-boundary step thus takes the weight
* off a tap before the dly_line mux moves it and puts weight on only after the mux has moved.
* A mux that moves during an edge of its new tap can swallow that pulse, so the weight
* joins about a clock period after the mux has moved at ss_hot (65 ps at ff_cold).
* Each slot takes early exactly when it leaves late, so the drive never drops on a step.
Xd0a s0 s0_1 vdd vss pi4_slow
Xd0b s0_1 s0_2 vdd vss pi4_slow
Xd0c s0_2 s0_3 vdd vss pi4_slow
Xd0d s0_3 s0_4 vdd vss pi4_slow
Xd0e s0_4 s0_5 vdd vss pi4_slow
Xd0f s0_5 s0_6 vdd vss pi4_slow
Xd0g s0_6 s0_7 vdd vss pi4_slow
Xd0h s0_7 s0_8 vdd vss pi4_inv
Xnl0 s0 s0_8 late0_b vdd vss pi4_nand2
Xil0 late0_b late0 vdd vss pi4_inv2
Cw_s0_1 s0_1 vss {0.15f*cp_scale*wire_scale}
Cw_s0_2 s0_2 vss {0.15f*cp_scale*wire_scale}
Cw_s0_3 s0_3 vss {0.15f*cp_scale*wire_scale}
Cw_s0_4 s0_4 vss {0.15f*cp_scale*wire_scale}
Cw_s0_5 s0_5 vss {0.15f*cp_scale*wire_scale}
Cw_s0_6 s0_6 vss {0.15f*cp_scale*wire_scale}
Cw_s0_7 s0_7 vss {0.15f*cp_scale*wire_scale}
Cw_s0_8 s0_8 vss {0.15f*cp_scale*wire_scale}
Cw_late0 late0 vss {0.15f*cp_scale*wire_scale}
Cw_late0_b late0_b vss {0.15f*cp_scale*wire_scale}
Xd3a s3 s3_1 vdd vss pi4_slow
Xd3b s3_1 s3_2 vdd vss pi4_slow
Xd3c s3_2 s3_3 vdd vss pi4_slow
Xd3d s3_3 s3_4 vdd vss pi4_slow
Xd3e s3_4 s3_5 vdd vss pi4_slow
Xd3f s3_5 s3_6 vdd vss pi4_slow
Xd3g s3_6 s3_7 vdd vss pi4_slow
Xnl3 s3_b s3_7 late3 vdd vss pi4_nand2
Xil3 late3 late3_b vdd vss pi4_inv2
Cw_s3_1 s3_1 vss {0.15f*cp_scale*wire_scale}
Cw_s3_2 s3_2 vss {0.15f*cp_scale*wire_scale}
Cw_s3_3 s3_3 vss {0.15f*cp_scale*wire_scale}
Cw_s3_4 s3_4 vss {0.15f*cp_scale*wire_scale}
Cw_s3_5 s3_5 vss {0.15f*cp_scale*wire_scale}
Cw_s3_6 s3_6 vss {0.15f*cp_scale*wire_scale}
Cw_s3_7 s3_7 vss {0.15f*cp_scale*wire_scale}
Cw_late3 late3 vss {0.15f*cp_scale*wire_scale}
Cw_late3_b late3_b vss {0.15f*cp_scale*wire_scale}

* MIXING LEGS
Xep0 early late0_b late0 mix_p vdd vss pi4_leg
Xlp0 late late0 late0_b mix_p vdd vss pi4_leg
Xep1 early s1_b s1 mix_p vdd vss pi4_leg
Xlp1 late s1 s1_b mix_p vdd vss pi4_leg
Xep2 early s2_b s2 mix_p vdd vss pi4_leg
Xlp2 late s2 s2_b mix_p vdd vss pi4_leg
Xep3 early late3_b late3 mix_p vdd vss pi4_leg
Xlp3 late late3 late3_b mix_p vdd vss pi4_leg
Xen0 early_b late0_b late0 mix_n vdd vss pi4_leg
Xln0 late_b late0 late0_b mix_n vdd vss pi4_leg
Xen1 early_b s1_b s1 mix_n vdd vss pi4_leg
Xln1 late_b s1 s1_b mix_n vdd vss pi4_leg
Xen2 early_b s2_b s2 mix_n vdd vss pi4_leg
Xln2 late_b s2 s2_b mix_n vdd vss pi4_leg
Xen3 early_b late3_b late3 mix_n vdd vss pi4_leg
Xln3 late_b late3 late3_b mix_n vdd vss pi4_leg
Mxpp mix_n mix_p vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: weak cross-coupling of the mix nodes
Mxpn mix_n mix_p vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: weak cross-coupling of the mix nodes
Mxnp mix_p mix_n vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: weak cross-coupling of the mix nodes
Mxnn mix_p mix_n vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: weak cross-coupling of the mix nodes
Cw_mix_p mix_p vss {0.15f*cp_scale*wire_scale}
Cw_mix_n mix_n vss {0.15f*cp_scale*wire_scale}

* DUTY TRIM
* The code loads the clk half and its complement loads the clk_b half, so the skew between
* the halves moves two units a code. Bit i switches 2^i equal units, so the steps stay even.
Xdc0 dcc0 dcc0_b vdd vss pi4_inv
Cw_dcc0_b dcc0_b vss {0.15f*cp_scale*wire_scale}
Xdc1 dcc1 dcc1_b vdd vss pi4_inv
Cw_dcc1_b dcc1_b vss {0.15f*cp_scale*wire_scale}
Xdc2 dcc2 dcc2_b vdd vss pi4_inv
Cw_dcc2_b dcc2_b vss {0.15f*cp_scale*wire_scale}
Xdc3 dcc3 dcc3_b vdd vss pi4_inv
Cw_dcc3_b dcc3_b vss {0.15f*cp_scale*wire_scale}
Mbp t_p mix_p vdd vdd pmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: drives the trim load and the driver
Mbn t_p mix_p vss vss nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: drives the trim load and the driver
Mcp t_n mix_n vdd vdd pmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: drives the trim load and the driver
Mcn t_n mix_n vss vss nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: drives the trim load and the driver
Xup0_0 t_p dcc0 dcc0_b vdd vss pi4_trim
Xup1_0 t_p dcc1 dcc1_b vdd vss pi4_trim
Xup1_1 t_p dcc1 dcc1_b vdd vss pi4_trim
Xup2_0 t_p dcc2 dcc2_b vdd vss pi4_trim
Xup2_1 t_p dcc2 dcc2_b vdd vss pi4_trim
Xup2_2 t_p dcc2 dcc2_b vdd vss pi4_trim
Xup2_3 t_p dcc2 dcc2_b vdd vss pi4_trim
Xup3_0 t_p dcc3 dcc3_b vdd vss pi4_trim
Xup3_1 t_p dcc3 dcc3_b vdd vss pi4_trim
Xup3_2 t_p dcc3 dcc3_b vdd vss pi4_trim
Xup3_3 t_p dcc3 dcc3_b vdd vss pi4_trim
Xup3_4 t_p dcc3 dcc3_b vdd vss pi4_trim
Xup3_5 t_p dcc3 dcc3_b vdd vss pi4_trim
Xup3_6 t_p dcc3 dcc3_b vdd vss pi4_trim
Xup3_7 t_p dcc3 dcc3_b vdd vss pi4_trim
Xun0_0 t_n dcc0_b dcc0 vdd vss pi4_trim
Xun1_0 t_n dcc1_b dcc1 vdd vss pi4_trim
Xun1_1 t_n dcc1_b dcc1 vdd vss pi4_trim
Xun2_0 t_n dcc2_b dcc2 vdd vss pi4_trim
Xun2_1 t_n dcc2_b dcc2 vdd vss pi4_trim
Xun2_2 t_n dcc2_b dcc2 vdd vss pi4_trim
Xun2_3 t_n dcc2_b dcc2 vdd vss pi4_trim
Xun3_0 t_n dcc3_b dcc3 vdd vss pi4_trim
Xun3_1 t_n dcc3_b dcc3 vdd vss pi4_trim
Xun3_2 t_n dcc3_b dcc3 vdd vss pi4_trim
Xun3_3 t_n dcc3_b dcc3 vdd vss pi4_trim
Xun3_4 t_n dcc3_b dcc3 vdd vss pi4_trim
Xun3_5 t_n dcc3_b dcc3 vdd vss pi4_trim
Xun3_6 t_n dcc3_b dcc3 vdd vss pi4_trim
Xun3_7 t_n dcc3_b dcc3 vdd vss pi4_trim
Cw_t_p t_p vss {0.15f*cp_scale*wire_scale}
Cw_t_n t_n vss {0.15f*cp_scale*wire_scale}

* OUTPUT DRIVERS
Mup u_p t_p vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: taper onto the 10-fin driver
Mun u_p t_p vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: taper onto the 10-fin driver
Mvp u_n t_n vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: taper onto the 10-fin driver
Mvn u_n t_n vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: taper onto the 10-fin driver
Cw_u_p u_p vss {0.15f*cp_scale*wire_scale}
Cw_u_n u_n vss {0.15f*cp_scale*wire_scale}
Mop clk u_p vdd vdd pmos_lvt l=20n nfin=10 asej=9.2e-15 adej=9.2e-15 psej=6.08e-07 pdej=6.08e-07 $ 10 fins: route, two samplers and the divider
Mon clk u_p vss vss nmos_lvt l=20n nfin=10 asej=9.2e-15 adej=9.2e-15 psej=6.08e-07 pdej=6.08e-07 $ 10 fins: route, two samplers and the divider
Mbop clk_b u_n vdd vdd pmos_lvt l=20n nfin=10 asej=9.2e-15 adej=9.2e-15 psej=6.08e-07 pdej=6.08e-07 $ 10 fins: route, two samplers and the divider
Mbon clk_b u_n vss vss nmos_lvt l=20n nfin=10 asej=9.2e-15 adej=9.2e-15 psej=6.08e-07 pdej=6.08e-07 $ 10 fins: route, two samplers and the divider
Cw_clk clk vss {(0.15f+0.2f*route_um+1f*load_ff)*cp_scale*wire_scale}
Cw_clk_b clk_b vss {(0.15f+0.2f*route_um+1f*load_ff)*cp_scale*wire_scale}
.ends pi4
