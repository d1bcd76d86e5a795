* Written by channel/ladder.py. Regenerate with python3 channel/ladder.py, compare with --check.
* 2 mm in 20 pi sections. Per mm at 8 GHz: R 8.5 ohm at DC, L 0.42 nH, C 0.19 pF, Cm 0.019 pF.
* Fitted for 2.5 dB image loss at 8 GHz with both lines driven alike.

.subckt trace_pair v_in v_out a_in a_out vss

* NODE 0
Cv0 v_in vss {9.025f*cp_scale}
Rv0_d v_in v0_d {14.44k*r_scale}
Cv0_d v0_d vss {0.551f*cp_scale}
Ca0 a_in vss {9.025f*cp_scale}
Ra0_d a_in a0_d {14.44k*r_scale}
Ca0_d a0_d vss {0.551f*cp_scale}
Cm0 v_in a_in {0.95f*cp_scale}
* SECTION 1
Rv1 v_in v1_r {0.85*r_scale}
Lv1 v1_r v1_l 31.66p
Rv1_s1 v1_l v1_s1 {0.4333*r_scale}
Lv1_s1 v1_l v1_s1 17.24p
Rv1_s2 v1_s1 v1 {0.8666*r_scale}
Lv1_s2 v1_s1 v1 8.62p
Ra1 a_in a1_r {0.85*r_scale}
La1 a1_r a1_l 31.66p
Ra1_s1 a1_l a1_s1 {0.4333*r_scale}
La1_s1 a1_l a1_s1 17.24p
Ra1_s2 a1_s1 a1 {0.8666*r_scale}
La1_s2 a1_s1 a1 8.62p

* NODE 1
Cv1 v1 vss {18.05f*cp_scale}
Rv1_d v1 v1_d {7.221k*r_scale}
Cv1_d v1_d vss {1.102f*cp_scale}
Ca1 a1 vss {18.05f*cp_scale}
Ra1_d a1 a1_d {7.221k*r_scale}
Ca1_d a1_d vss {1.102f*cp_scale}
Cm1 v1 a1 {1.9f*cp_scale}
* SECTION 2
Rv2 v1 v2_r {0.85*r_scale}
Lv2 v2_r v2_l 31.66p
Rv2_s1 v2_l v2_s1 {0.4333*r_scale}
Lv2_s1 v2_l v2_s1 17.24p
Rv2_s2 v2_s1 v2 {0.8666*r_scale}
Lv2_s2 v2_s1 v2 8.62p
Ra2 a1 a2_r {0.85*r_scale}
La2 a2_r a2_l 31.66p
Ra2_s1 a2_l a2_s1 {0.4333*r_scale}
La2_s1 a2_l a2_s1 17.24p
Ra2_s2 a2_s1 a2 {0.8666*r_scale}
La2_s2 a2_s1 a2 8.62p

* NODE 2
Cv2 v2 vss {18.05f*cp_scale}
Rv2_d v2 v2_d {7.221k*r_scale}
Cv2_d v2_d vss {1.102f*cp_scale}
Ca2 a2 vss {18.05f*cp_scale}
Ra2_d a2 a2_d {7.221k*r_scale}
Ca2_d a2_d vss {1.102f*cp_scale}
Cm2 v2 a2 {1.9f*cp_scale}
* SECTION 3
Rv3 v2 v3_r {0.85*r_scale}
Lv3 v3_r v3_l 31.66p
Rv3_s1 v3_l v3_s1 {0.4333*r_scale}
Lv3_s1 v3_l v3_s1 17.24p
Rv3_s2 v3_s1 v3 {0.8666*r_scale}
Lv3_s2 v3_s1 v3 8.62p
Ra3 a2 a3_r {0.85*r_scale}
La3 a3_r a3_l 31.66p
Ra3_s1 a3_l a3_s1 {0.4333*r_scale}
La3_s1 a3_l a3_s1 17.24p
Ra3_s2 a3_s1 a3 {0.8666*r_scale}
La3_s2 a3_s1 a3 8.62p

* NODE 3
Cv3 v3 vss {18.05f*cp_scale}
Rv3_d v3 v3_d {7.221k*r_scale}
Cv3_d v3_d vss {1.102f*cp_scale}
Ca3 a3 vss {18.05f*cp_scale}
Ra3_d a3 a3_d {7.221k*r_scale}
Ca3_d a3_d vss {1.102f*cp_scale}
Cm3 v3 a3 {1.9f*cp_scale}
* SECTION 4
Rv4 v3 v4_r {0.85*r_scale}
Lv4 v4_r v4_l 31.66p
Rv4_s1 v4_l v4_s1 {0.4333*r_scale}
Lv4_s1 v4_l v4_s1 17.24p
Rv4_s2 v4_s1 v4 {0.8666*r_scale}
Lv4_s2 v4_s1 v4 8.62p
Ra4 a3 a4_r {0.85*r_scale}
La4 a4_r a4_l 31.66p
Ra4_s1 a4_l a4_s1 {0.4333*r_scale}
La4_s1 a4_l a4_s1 17.24p
Ra4_s2 a4_s1 a4 {0.8666*r_scale}
La4_s2 a4_s1 a4 8.62p

* NODE 4
Cv4 v4 vss {18.05f*cp_scale}
Rv4_d v4 v4_d {7.221k*r_scale}
Cv4_d v4_d vss {1.102f*cp_scale}
Ca4 a4 vss {18.05f*cp_scale}
Ra4_d a4 a4_d {7.221k*r_scale}
Ca4_d a4_d vss {1.102f*cp_scale}
Cm4 v4 a4 {1.9f*cp_scale}
* SECTION 5
Rv5 v4 v5_r {0.85*r_scale}
Lv5 v5_r v5_l 31.66p
Rv5_s1 v5_l v5_s1 {0.4333*r_scale}
Lv5_s1 v5_l v5_s1 17.24p
Rv5_s2 v5_s1 v5 {0.8666*r_scale}
Lv5_s2 v5_s1 v5 8.62p
Ra5 a4 a5_r {0.85*r_scale}
La5 a5_r a5_l 31.66p
Ra5_s1 a5_l a5_s1 {0.4333*r_scale}
La5_s1 a5_l a5_s1 17.24p
Ra5_s2 a5_s1 a5 {0.8666*r_scale}
La5_s2 a5_s1 a5 8.62p

* NODE 5
Cv5 v5 vss {18.05f*cp_scale}
Rv5_d v5 v5_d {7.221k*r_scale}
Cv5_d v5_d vss {1.102f*cp_scale}
Ca5 a5 vss {18.05f*cp_scale}
Ra5_d a5 a5_d {7.221k*r_scale}
Ca5_d a5_d vss {1.102f*cp_scale}
Cm5 v5 a5 {1.9f*cp_scale}
* SECTION 6
Rv6 v5 v6_r {0.85*r_scale}
Lv6 v6_r v6_l 31.66p
Rv6_s1 v6_l v6_s1 {0.4333*r_scale}
Lv6_s1 v6_l v6_s1 17.24p
Rv6_s2 v6_s1 v6 {0.8666*r_scale}
Lv6_s2 v6_s1 v6 8.62p
Ra6 a5 a6_r {0.85*r_scale}
La6 a6_r a6_l 31.66p
Ra6_s1 a6_l a6_s1 {0.4333*r_scale}
La6_s1 a6_l a6_s1 17.24p
Ra6_s2 a6_s1 a6 {0.8666*r_scale}
La6_s2 a6_s1 a6 8.62p

* NODE 6
Cv6 v6 vss {18.05f*cp_scale}
Rv6_d v6 v6_d {7.221k*r_scale}
Cv6_d v6_d vss {1.102f*cp_scale}
Ca6 a6 vss {18.05f*cp_scale}
Ra6_d a6 a6_d {7.221k*r_scale}
Ca6_d a6_d vss {1.102f*cp_scale}
Cm6 v6 a6 {1.9f*cp_scale}
* SECTION 7
Rv7 v6 v7_r {0.85*r_scale}
Lv7 v7_r v7_l 31.66p
Rv7_s1 v7_l v7_s1 {0.4333*r_scale}
Lv7_s1 v7_l v7_s1 17.24p
Rv7_s2 v7_s1 v7 {0.8666*r_scale}
Lv7_s2 v7_s1 v7 8.62p
Ra7 a6 a7_r {0.85*r_scale}
La7 a7_r a7_l 31.66p
Ra7_s1 a7_l a7_s1 {0.4333*r_scale}
La7_s1 a7_l a7_s1 17.24p
Ra7_s2 a7_s1 a7 {0.8666*r_scale}
La7_s2 a7_s1 a7 8.62p

* NODE 7
Cv7 v7 vss {18.05f*cp_scale}
Rv7_d v7 v7_d {7.221k*r_scale}
Cv7_d v7_d vss {1.102f*cp_scale}
Ca7 a7 vss {18.05f*cp_scale}
Ra7_d a7 a7_d {7.221k*r_scale}
Ca7_d a7_d vss {1.102f*cp_scale}
Cm7 v7 a7 {1.9f*cp_scale}
* SECTION 8
Rv8 v7 v8_r {0.85*r_scale}
Lv8 v8_r v8_l 31.66p
Rv8_s1 v8_l v8_s1 {0.4333*r_scale}
Lv8_s1 v8_l v8_s1 17.24p
Rv8_s2 v8_s1 v8 {0.8666*r_scale}
Lv8_s2 v8_s1 v8 8.62p
Ra8 a7 a8_r {0.85*r_scale}
La8 a8_r a8_l 31.66p
Ra8_s1 a8_l a8_s1 {0.4333*r_scale}
La8_s1 a8_l a8_s1 17.24p
Ra8_s2 a8_s1 a8 {0.8666*r_scale}
La8_s2 a8_s1 a8 8.62p

* NODE 8
Cv8 v8 vss {18.05f*cp_scale}
Rv8_d v8 v8_d {7.221k*r_scale}
Cv8_d v8_d vss {1.102f*cp_scale}
Ca8 a8 vss {18.05f*cp_scale}
Ra8_d a8 a8_d {7.221k*r_scale}
Ca8_d a8_d vss {1.102f*cp_scale}
Cm8 v8 a8 {1.9f*cp_scale}
* SECTION 9
Rv9 v8 v9_r {0.85*r_scale}
Lv9 v9_r v9_l 31.66p
Rv9_s1 v9_l v9_s1 {0.4333*r_scale}
Lv9_s1 v9_l v9_s1 17.24p
Rv9_s2 v9_s1 v9 {0.8666*r_scale}
Lv9_s2 v9_s1 v9 8.62p
Ra9 a8 a9_r {0.85*r_scale}
La9 a9_r a9_l 31.66p
Ra9_s1 a9_l a9_s1 {0.4333*r_scale}
La9_s1 a9_l a9_s1 17.24p
Ra9_s2 a9_s1 a9 {0.8666*r_scale}
La9_s2 a9_s1 a9 8.62p

* NODE 9
Cv9 v9 vss {18.05f*cp_scale}
Rv9_d v9 v9_d {7.221k*r_scale}
Cv9_d v9_d vss {1.102f*cp_scale}
Ca9 a9 vss {18.05f*cp_scale}
Ra9_d a9 a9_d {7.221k*r_scale}
Ca9_d a9_d vss {1.102f*cp_scale}
Cm9 v9 a9 {1.9f*cp_scale}
* SECTION 10
Rv10 v9 v10_r {0.85*r_scale}
Lv10 v10_r v10_l 31.66p
Rv10_s1 v10_l v10_s1 {0.4333*r_scale}
Lv10_s1 v10_l v10_s1 17.24p
Rv10_s2 v10_s1 v10 {0.8666*r_scale}
Lv10_s2 v10_s1 v10 8.62p
Ra10 a9 a10_r {0.85*r_scale}
La10 a10_r a10_l 31.66p
Ra10_s1 a10_l a10_s1 {0.4333*r_scale}
La10_s1 a10_l a10_s1 17.24p
Ra10_s2 a10_s1 a10 {0.8666*r_scale}
La10_s2 a10_s1 a10 8.62p

* NODE 10
Cv10 v10 vss {18.05f*cp_scale}
Rv10_d v10 v10_d {7.221k*r_scale}
Cv10_d v10_d vss {1.102f*cp_scale}
Ca10 a10 vss {18.05f*cp_scale}
Ra10_d a10 a10_d {7.221k*r_scale}
Ca10_d a10_d vss {1.102f*cp_scale}
Cm10 v10 a10 {1.9f*cp_scale}
* SECTION 11
Rv11 v10 v11_r {0.85*r_scale}
Lv11 v11_r v11_l 31.66p
Rv11_s1 v11_l v11_s1 {0.4333*r_scale}
Lv11_s1 v11_l v11_s1 17.24p
Rv11_s2 v11_s1 v11 {0.8666*r_scale}
Lv11_s2 v11_s1 v11 8.62p
Ra11 a10 a11_r {0.85*r_scale}
La11 a11_r a11_l 31.66p
Ra11_s1 a11_l a11_s1 {0.4333*r_scale}
La11_s1 a11_l a11_s1 17.24p
Ra11_s2 a11_s1 a11 {0.8666*r_scale}
La11_s2 a11_s1 a11 8.62p

* NODE 11
Cv11 v11 vss {18.05f*cp_scale}
Rv11_d v11 v11_d {7.221k*r_scale}
Cv11_d v11_d vss {1.102f*cp_scale}
Ca11 a11 vss {18.05f*cp_scale}
Ra11_d a11 a11_d {7.221k*r_scale}
Ca11_d a11_d vss {1.102f*cp_scale}
Cm11 v11 a11 {1.9f*cp_scale}
* SECTION 12
Rv12 v11 v12_r {0.85*r_scale}
Lv12 v12_r v12_l 31.66p
Rv12_s1 v12_l v12_s1 {0.4333*r_scale}
Lv12_s1 v12_l v12_s1 17.24p
Rv12_s2 v12_s1 v12 {0.8666*r_scale}
Lv12_s2 v12_s1 v12 8.62p
Ra12 a11 a12_r {0.85*r_scale}
La12 a12_r a12_l 31.66p
Ra12_s1 a12_l a12_s1 {0.4333*r_scale}
La12_s1 a12_l a12_s1 17.24p
Ra12_s2 a12_s1 a12 {0.8666*r_scale}
La12_s2 a12_s1 a12 8.62p

* NODE 12
Cv12 v12 vss {18.05f*cp_scale}
Rv12_d v12 v12_d {7.221k*r_scale}
Cv12_d v12_d vss {1.102f*cp_scale}
Ca12 a12 vss {18.05f*cp_scale}
Ra12_d a12 a12_d {7.221k*r_scale}
Ca12_d a12_d vss {1.102f*cp_scale}
Cm12 v12 a12 {1.9f*cp_scale}
* SECTION 13
Rv13 v12 v13_r {0.85*r_scale}
Lv13 v13_r v13_l 31.66p
Rv13_s1 v13_l v13_s1 {0.4333*r_scale}
Lv13_s1 v13_l v13_s1 17.24p
Rv13_s2 v13_s1 v13 {0.8666*r_scale}
Lv13_s2 v13_s1 v13 8.62p
Ra13 a12 a13_r {0.85*r_scale}
La13 a13_r a13_l 31.66p
Ra13_s1 a13_l a13_s1 {0.4333*r_scale}
La13_s1 a13_l a13_s1 17.24p
Ra13_s2 a13_s1 a13 {0.8666*r_scale}
La13_s2 a13_s1 a13 8.62p

* NODE 13
Cv13 v13 vss {18.05f*cp_scale}
Rv13_d v13 v13_d {7.221k*r_scale}
Cv13_d v13_d vss {1.102f*cp_scale}
Ca13 a13 vss {18.05f*cp_scale}
Ra13_d a13 a13_d {7.221k*r_scale}
Ca13_d a13_d vss {1.102f*cp_scale}
Cm13 v13 a13 {1.9f*cp_scale}
* SECTION 14
Rv14 v13 v14_r {0.85*r_scale}
Lv14 v14_r v14_l 31.66p
Rv14_s1 v14_l v14_s1 {0.4333*r_scale}
Lv14_s1 v14_l v14_s1 17.24p
Rv14_s2 v14_s1 v14 {0.8666*r_scale}
Lv14_s2 v14_s1 v14 8.62p
Ra14 a13 a14_r {0.85*r_scale}
La14 a14_r a14_l 31.66p
Ra14_s1 a14_l a14_s1 {0.4333*r_scale}
La14_s1 a14_l a14_s1 17.24p
Ra14_s2 a14_s1 a14 {0.8666*r_scale}
La14_s2 a14_s1 a14 8.62p

* NODE 14
Cv14 v14 vss {18.05f*cp_scale}
Rv14_d v14 v14_d {7.221k*r_scale}
Cv14_d v14_d vss {1.102f*cp_scale}
Ca14 a14 vss {18.05f*cp_scale}
Ra14_d a14 a14_d {7.221k*r_scale}
Ca14_d a14_d vss {1.102f*cp_scale}
Cm14 v14 a14 {1.9f*cp_scale}
* SECTION 15
Rv15 v14 v15_r {0.85*r_scale}
Lv15 v15_r v15_l 31.66p
Rv15_s1 v15_l v15_s1 {0.4333*r_scale}
Lv15_s1 v15_l v15_s1 17.24p
Rv15_s2 v15_s1 v15 {0.8666*r_scale}
Lv15_s2 v15_s1 v15 8.62p
Ra15 a14 a15_r {0.85*r_scale}
La15 a15_r a15_l 31.66p
Ra15_s1 a15_l a15_s1 {0.4333*r_scale}
La15_s1 a15_l a15_s1 17.24p
Ra15_s2 a15_s1 a15 {0.8666*r_scale}
La15_s2 a15_s1 a15 8.62p

* NODE 15
Cv15 v15 vss {18.05f*cp_scale}
Rv15_d v15 v15_d {7.221k*r_scale}
Cv15_d v15_d vss {1.102f*cp_scale}
Ca15 a15 vss {18.05f*cp_scale}
Ra15_d a15 a15_d {7.221k*r_scale}
Ca15_d a15_d vss {1.102f*cp_scale}
Cm15 v15 a15 {1.9f*cp_scale}
* SECTION 16
Rv16 v15 v16_r {0.85*r_scale}
Lv16 v16_r v16_l 31.66p
Rv16_s1 v16_l v16_s1 {0.4333*r_scale}
Lv16_s1 v16_l v16_s1 17.24p
Rv16_s2 v16_s1 v16 {0.8666*r_scale}
Lv16_s2 v16_s1 v16 8.62p
Ra16 a15 a16_r {0.85*r_scale}
La16 a16_r a16_l 31.66p
Ra16_s1 a16_l a16_s1 {0.4333*r_scale}
La16_s1 a16_l a16_s1 17.24p
Ra16_s2 a16_s1 a16 {0.8666*r_scale}
La16_s2 a16_s1 a16 8.62p

* NODE 16
Cv16 v16 vss {18.05f*cp_scale}
Rv16_d v16 v16_d {7.221k*r_scale}
Cv16_d v16_d vss {1.102f*cp_scale}
Ca16 a16 vss {18.05f*cp_scale}
Ra16_d a16 a16_d {7.221k*r_scale}
Ca16_d a16_d vss {1.102f*cp_scale}
Cm16 v16 a16 {1.9f*cp_scale}
* SECTION 17
Rv17 v16 v17_r {0.85*r_scale}
Lv17 v17_r v17_l 31.66p
Rv17_s1 v17_l v17_s1 {0.4333*r_scale}
Lv17_s1 v17_l v17_s1 17.24p
Rv17_s2 v17_s1 v17 {0.8666*r_scale}
Lv17_s2 v17_s1 v17 8.62p
Ra17 a16 a17_r {0.85*r_scale}
La17 a17_r a17_l 31.66p
Ra17_s1 a17_l a17_s1 {0.4333*r_scale}
La17_s1 a17_l a17_s1 17.24p
Ra17_s2 a17_s1 a17 {0.8666*r_scale}
La17_s2 a17_s1 a17 8.62p

* NODE 17
Cv17 v17 vss {18.05f*cp_scale}
Rv17_d v17 v17_d {7.221k*r_scale}
Cv17_d v17_d vss {1.102f*cp_scale}
Ca17 a17 vss {18.05f*cp_scale}
Ra17_d a17 a17_d {7.221k*r_scale}
Ca17_d a17_d vss {1.102f*cp_scale}
Cm17 v17 a17 {1.9f*cp_scale}
* SECTION 18
Rv18 v17 v18_r {0.85*r_scale}
Lv18 v18_r v18_l 31.66p
Rv18_s1 v18_l v18_s1 {0.4333*r_scale}
Lv18_s1 v18_l v18_s1 17.24p
Rv18_s2 v18_s1 v18 {0.8666*r_scale}
Lv18_s2 v18_s1 v18 8.62p
Ra18 a17 a18_r {0.85*r_scale}
La18 a18_r a18_l 31.66p
Ra18_s1 a18_l a18_s1 {0.4333*r_scale}
La18_s1 a18_l a18_s1 17.24p
Ra18_s2 a18_s1 a18 {0.8666*r_scale}
La18_s2 a18_s1 a18 8.62p

* NODE 18
Cv18 v18 vss {18.05f*cp_scale}
Rv18_d v18 v18_d {7.221k*r_scale}
Cv18_d v18_d vss {1.102f*cp_scale}
Ca18 a18 vss {18.05f*cp_scale}
Ra18_d a18 a18_d {7.221k*r_scale}
Ca18_d a18_d vss {1.102f*cp_scale}
Cm18 v18 a18 {1.9f*cp_scale}
* SECTION 19
Rv19 v18 v19_r {0.85*r_scale}
Lv19 v19_r v19_l 31.66p
Rv19_s1 v19_l v19_s1 {0.4333*r_scale}
Lv19_s1 v19_l v19_s1 17.24p
Rv19_s2 v19_s1 v19 {0.8666*r_scale}
Lv19_s2 v19_s1 v19 8.62p
Ra19 a18 a19_r {0.85*r_scale}
La19 a19_r a19_l 31.66p
Ra19_s1 a19_l a19_s1 {0.4333*r_scale}
La19_s1 a19_l a19_s1 17.24p
Ra19_s2 a19_s1 a19 {0.8666*r_scale}
La19_s2 a19_s1 a19 8.62p

* NODE 19
Cv19 v19 vss {18.05f*cp_scale}
Rv19_d v19 v19_d {7.221k*r_scale}
Cv19_d v19_d vss {1.102f*cp_scale}
Ca19 a19 vss {18.05f*cp_scale}
Ra19_d a19 a19_d {7.221k*r_scale}
Ca19_d a19_d vss {1.102f*cp_scale}
Cm19 v19 a19 {1.9f*cp_scale}
* SECTION 20
Rv20 v19 v20_r {0.85*r_scale}
Lv20 v20_r v20_l 31.66p
Rv20_s1 v20_l v20_s1 {0.4333*r_scale}
Lv20_s1 v20_l v20_s1 17.24p
Rv20_s2 v20_s1 v_out {0.8666*r_scale}
Lv20_s2 v20_s1 v_out 8.62p
Ra20 a19 a20_r {0.85*r_scale}
La20 a20_r a20_l 31.66p
Ra20_s1 a20_l a20_s1 {0.4333*r_scale}
La20_s1 a20_l a20_s1 17.24p
Ra20_s2 a20_s1 a_out {0.8666*r_scale}
La20_s2 a20_s1 a_out 8.62p

* NODE 20
Cv20 v_out vss {9.025f*cp_scale}
Rv20_d v_out v20_d {14.44k*r_scale}
Cv20_d v20_d vss {0.551f*cp_scale}
Ca20 a_out vss {9.025f*cp_scale}
Ra20_d a_out a20_d {14.44k*r_scale}
Ca20_d a20_d vss {0.551f*cp_scale}
Cm20 v_out a_out {0.95f*cp_scale}

.ends trace_pair
