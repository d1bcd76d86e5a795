.subckt clk_div2 clk clk_b rst_n q q_b vdd vss route_um=0 load_ff=0

* TOGGLE LOOP
Xm s_b s clk clk_b m m_b vdd vss clk_div2_latch
Xs m m_b clk_b clk s s_b vdd vss clk_div2_latch

* RESET TO Q LOW
* The reset devices overpower the master writer while clk is high, so both latches
* hold zero and the slave passes that zero when the reset is released with clk low.
Mprst rst rst_n vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static reset, 5 fins of load
Mnrst rst rst_n vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: static reset, 5 fins of load
Mnrm m rst vss vss nmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: 89 uA at ss_hot beats the 4-fin 2-high p writer
Mprm m_b rst_n vdd vdd pmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins: 74 uA at ss_hot beats the 3-fin 2-high n writer
Mnrs s rst vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 59 uA at ss_hot beats the 25 uA p keeper
Mprs s_b rst_n vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: 49 uA at ss_hot beats the 30 uA n keeper

* OUTPUT BUFFERS
Mpq1 qa s_b vdd vdd pmos_lvt l=20n nfin=7 asej=6.44e-15 adej=6.44e-15 psej=4.46e-07 pdej=4.46e-07 $ 7 fins: p:n 7:6, 13 of the 22 fins on the loop node
Mnq1 qa s_b vss vss nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: fanout 4.9 onto 64 fins, 16 ps at ss_hot with doubled wire loads
Mpq2 qb qa vdd vdd pmos_lvt l=20n nfin=36 asej=3.312e-14 adej=3.312e-14 psej=2.012e-06 pdej=2.012e-06 $ 36 fins: p:n 9:7, Ion 882/826 uA at ss_hot
Mnq2 qb qa vss vss nmos_lvt l=20n nfin=28 asej=2.576e-14 adej=2.576e-14 psej=1.58e-06 pdej=1.58e-06 $ 28 fins: fanout 7 onto 448 fins, 15 ps at ss_hot with doubled wire loads
Mpq3 q qb vdd vdd pmos_lvt l=20n nfin=256 asej=2.355e-13 adej=2.355e-13 psej=1.389e-05 pdej=1.389e-05 $ 256 fins: p:n 4:3, Ion 6.3/5.7 mA at ss_hot
Mnq3 q qb vss vss nmos_lvt l=20n nfin=192 asej=1.766e-13 adej=1.766e-13 psej=1.044e-05 pdej=1.044e-05 $ 192 fins: 377 fF spine at ss_hot with doubled wire loads in 32 ps, clk4 20-80 in 37 ps as the 128/96-fin stage gave with single loads
Mpb1 qa_b s vdd vdd pmos_lvt l=20n nfin=7 asej=6.44e-15 adej=6.44e-15 psej=4.46e-07 pdej=4.46e-07 $ 7 fins: p:n 7:6, 13 of the 22 fins on the loop node
Mnb1 qa_b s vss vss nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07 $ 6 fins: fanout 4.9 onto 64 fins, 16 ps at ss_hot with doubled wire loads
Mpb2 qb_b qa_b vdd vdd pmos_lvt l=20n nfin=36 asej=3.312e-14 adej=3.312e-14 psej=2.012e-06 pdej=2.012e-06 $ 36 fins: p:n 9:7, Ion 882/826 uA at ss_hot
Mnb2 qb_b qa_b vss vss nmos_lvt l=20n nfin=28 asej=2.576e-14 adej=2.576e-14 psej=1.58e-06 pdej=1.58e-06 $ 28 fins: fanout 7 onto 448 fins, 15 ps at ss_hot with doubled wire loads
Mpb3 q_b qb_b vdd vdd pmos_lvt l=20n nfin=256 asej=2.355e-13 adej=2.355e-13 psej=1.389e-05 pdej=1.389e-05 $ 256 fins: p:n 4:3, Ion 6.3/5.7 mA at ss_hot
Mnb3 q_b qb_b vss vss nmos_lvt l=20n nfin=192 asej=1.766e-13 adej=1.766e-13 psej=1.044e-05 pdej=1.044e-05 $ 192 fins: 377 fF spine at ss_hot with doubled wire loads in 32 ps, clk4 20-80 in 37 ps as the 128/96-fin stage gave with single loads

* WIRE LOADS
Cw_m m vss {0.15f*cp_scale*wire_scale}
Cw_m_b m_b vss {0.15f*cp_scale*wire_scale}
Cw_s s vss {0.15f*cp_scale*wire_scale}
Cw_s_b s_b vss {0.15f*cp_scale*wire_scale}
Cw_rst rst vss {0.15f*cp_scale*wire_scale}
Cw_qa qa vss {0.15f*cp_scale*wire_scale}
Cw_qb qb vss {0.15f*cp_scale*wire_scale}
Cw_qa_b qa_b vss {0.15f*cp_scale*wire_scale}
Cw_qb_b qb_b vss {0.15f*cp_scale*wire_scale}
Cw_q q vss {(0.15f+0.2f*route_um+1f*load_ff)*cp_scale*wire_scale}
Cw_q_b q_b vss {(0.15f+0.2f*route_um+1f*load_ff)*cp_scale*wire_scale}
.ends

.subckt clk_div2_latch a a_b en en_b y y_b vdd vss
Mpwya wy_p a_b vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins, 2-high: 18 fins in 1.4 FO4, 19 ps at ss_cold
Mpwyb y en_b wy_p vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins, 2-high: 18 fins in 1.4 FO4, 19 ps at ss_cold
Mnwyb y en wy_n vss nmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins, 2-high: p:n 4:3, Ion 120/99 uA at ss_cold
Mnwya wy_n a_b vss vss nmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins, 2-high: p:n 4:3, Ion 120/99 uA at ss_cold
Cw_wy_p wy_p vss {0.15f*cp_scale*wire_scale}
Cw_wy_n wy_n vss {0.15f*cp_scale*wire_scale}
Mpwza wz_p a vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins, 2-high: 18 fins in 1.4 FO4, 19 ps at ss_cold
Mpwzb y_b en_b wz_p vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins, 2-high: 18 fins in 1.4 FO4, 19 ps at ss_cold
Mnwzb y_b en wz_n vss nmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins, 2-high: p:n 4:3, Ion 120/99 uA at ss_cold
Mnwza wz_n a vss vss nmos_lvt l=20n nfin=3 asej=2.76e-15 adej=2.76e-15 psej=2.3e-07 pdej=2.3e-07 $ 3 fins, 2-high: p:n 4:3, Ion 120/99 uA at ss_cold
Cw_wz_p wz_p vss {0.15f*cp_scale*wire_scale}
Cw_wz_n wz_n vss {0.15f*cp_scale*wire_scale}
* The keepers stay on, so the falling side pulls the rising side up and both outputs
* switch together.
Mpky y y_b vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: keeper, 25 uA against the 3-fin 2-high writer at ss_hot
Mnky y y_b vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: keeper, 30 uA against the 4-fin 2-high writer at ss_hot
Mpkz y_b y vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: keeper, 25 uA against the 3-fin 2-high writer at ss_hot
Mnkz y_b y vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: keeper, 30 uA against the 4-fin 2-high writer at ss_hot
.ends

