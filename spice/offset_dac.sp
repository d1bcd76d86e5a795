.subckt offset_dac code0 code1 code2 code3 code4 code5 osp osn vdd vss

* Every bit drives one resistor into each side from a pair of inverters, so osp and osn
* see the same load at every code and no shared node is left to charge on a code change.
* Switch fins follow the bit weight, so the on resistance is the same share of every resistor
* and the step between codes 31 and 32 stays one step.

* BIT 0
Mnp0 dn0 code0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: about 5 kohm on, 1.1% of the resistor (tt)
Mnn0 dn0 code0 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: about 5 kohm on, 1.1% of the resistor (tt)
Mpp0 dp0 dn0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: about 5 kohm on, 1.1% of the resistor (tt)
Mpn0 dp0 dn0 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: about 5 kohm on, 1.1% of the resistor (tt)
Rn0 dn0 osp {454.6k*r_scale}
Rp0 dp0 osn {454.6k*r_scale}

* BIT 1
Mnp1 dn1 code1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: about 5 kohm on, 2.2% of the resistor (tt)
Mnn1 dn1 code1 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: about 5 kohm on, 2.2% of the resistor (tt)
Mpp1 dp1 dn1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: about 5 kohm on, 2.2% of the resistor (tt)
Mpn1 dp1 dn1 vss vss nmos_lvt l=20n nfin=1 asej=9.2e-16 adej=9.2e-16 psej=1.22e-07 pdej=1.22e-07 $ 1 fin: about 5 kohm on, 2.2% of the resistor (tt)
Rn1 dn1 osp {227.3k*r_scale}
Rp1 dp1 osn {227.3k*r_scale}

* BIT 2
Mnp2 dn2 code2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: about 2.5 kohm on, 2.2% of the resistor (tt)
Mnn2 dn2 code2 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: about 2.5 kohm on, 2.2% of the resistor (tt)
Mpp2 dp2 dn2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: about 2.5 kohm on, 2.2% of the resistor (tt)
Mpn2 dp2 dn2 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: about 2.5 kohm on, 2.2% of the resistor (tt)
Rn2 dn2 osp {113.65k*r_scale}
Rp2 dp2 osn {113.65k*r_scale}

* BIT 3
Mnp3 dn3 code3 vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: about 1.2 kohm on, 2.2% of the resistor (tt)
Mnn3 dn3 code3 vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: about 1.2 kohm on, 2.2% of the resistor (tt)
Mpp3 dp3 dn3 vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: about 1.2 kohm on, 2.2% of the resistor (tt)
Mpn3 dp3 dn3 vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins: about 1.2 kohm on, 2.2% of the resistor (tt)
Rn3 dn3 osp {56.82k*r_scale}
Rp3 dp3 osn {56.82k*r_scale}

* BIT 4
Mnp4 dn4 code4 vdd vdd pmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: about 0.62 kohm on, 2.2% of the resistor (tt)
Mnn4 dn4 code4 vss vss nmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: about 0.62 kohm on, 2.2% of the resistor (tt)
Mpp4 dp4 dn4 vdd vdd pmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: about 0.62 kohm on, 2.2% of the resistor (tt)
Mpn4 dp4 dn4 vss vss nmos_lvt l=20n nfin=8 asej=7.36e-15 adej=7.36e-15 psej=5e-07 pdej=5e-07 $ 8 fins: about 0.62 kohm on, 2.2% of the resistor (tt)
Rn4 dn4 osp {28.41k*r_scale}
Rp4 dp4 osn {28.41k*r_scale}

* BIT 5
Mnp5 dn5 code5 vdd vdd pmos_lvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07 $ 16 fins: about 0.31 kohm on, 2.2% of the resistor (tt)
Mnn5 dn5 code5 vss vss nmos_lvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07 $ 16 fins: about 0.31 kohm on, 2.2% of the resistor (tt)
Mpp5 dp5 dn5 vdd vdd pmos_lvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07 $ 16 fins: about 0.31 kohm on, 2.2% of the resistor (tt)
Mpn5 dp5 dn5 vss vss nmos_lvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07 $ 16 fins: about 0.31 kohm on, 2.2% of the resistor (tt)
* The MSB resistors take the binary value. At 6% above it the characterisation measured
* code 32 below code 31 (-2.26 mV at tt), so the MSB carried only about 30.3 LSB.
Rn5 dn5 osp {14.21k*r_scale}
Rp5 dp5 osn {14.21k*r_scale}

* WIRE LOADS
Cw_dn0 dn0 vss {0.15f*cp_scale*wire_scale}
Cw_dp0 dp0 vss {0.15f*cp_scale*wire_scale}
Cw_dn1 dn1 vss {0.15f*cp_scale*wire_scale}
Cw_dp1 dp1 vss {0.15f*cp_scale*wire_scale}
Cw_dn2 dn2 vss {0.15f*cp_scale*wire_scale}
Cw_dp2 dp2 vss {0.15f*cp_scale*wire_scale}
Cw_dn3 dn3 vss {0.15f*cp_scale*wire_scale}
Cw_dp3 dp3 vss {0.15f*cp_scale*wire_scale}
Cw_dn4 dn4 vss {0.15f*cp_scale*wire_scale}
Cw_dp4 dp4 vss {0.15f*cp_scale*wire_scale}
Cw_dn5 dn5 vss {0.15f*cp_scale*wire_scale}
Cw_dp5 dp5 vss {0.15f*cp_scale*wire_scale}
.ends offset_dac
