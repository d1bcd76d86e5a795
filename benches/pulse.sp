* pulse: step at the latch input through driver, pads and channel
.include ../channel/trace.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vagg vdd_agg 0 {vdd}

* MIDDLE OFFSET CODE
Rcode vdd code_hi 1k

* SAMPLER LOADS
Cs out 0 {1.6f*cp_scale*wire_scale}
Csb out_b 0 {1.6f*cp_scale*wire_scale}

* DRIVER INPUTS
* Isolated bits, runs and 1010, then 80 equal bits around one opposite bit in each
* polarity, twice. Up to 14.9 ns the aggressor carries the complement with aligned
* edges, so its crosstalk subtracts from every victim step. From then on it carries
* the victim's own bits, so the crosstalk adds.
Vin in_src 0 pwl(
+ 0.0p 0 1000.0p 0 1015.0p {vdd} 1062.5p {vdd} 1077.5p 0 1375.0p 0 1390.0p {vdd}
+ 1750.0p {vdd} 1765.0p 0 1812.5p 0 1827.5p {vdd} 2187.5p {vdd} 2202.5p 0 2562.5p 0
+ 2577.5p {vdd} 2625.0p {vdd} 2640.0p 0 2687.5p 0 2702.5p {vdd} 2750.0p {vdd} 2765.0p 0
+ 2812.5p 0 2827.5p {vdd} 2937.5p {vdd} 2952.5p 0 3062.5p 0 3077.5p {vdd} 8250.0p {vdd}
+ 8265.0p 0 8312.5p 0 8327.5p {vdd} 8812.5p {vdd} 8827.5p 0 13812.5p 0 13827.5p {vdd}
+ 13875.0p {vdd} 13890.0p 0 18875.0p 0 18890.0p {vdd} 18937.5p {vdd} 18952.5p 0 19437.5p 0
+ 19452.5p {vdd} 24437.5p {vdd} 24452.5p 0 24500.0p 0 24515.0p {vdd} )
Rin in_src drv_in 100
Vain agg_src 0 pwl(
+ 0.0p {vdd} 1000.0p {vdd} 1015.0p 0 1062.5p 0 1077.5p {vdd} 1375.0p {vdd} 1390.0p 0
+ 1750.0p 0 1765.0p {vdd} 1812.5p {vdd} 1827.5p 0 2187.5p 0 2202.5p {vdd} 2562.5p {vdd}
+ 2577.5p 0 2625.0p 0 2640.0p {vdd} 2687.5p {vdd} 2702.5p 0 2750.0p 0 2765.0p {vdd}
+ 2812.5p {vdd} 2827.5p 0 2937.5p 0 2952.5p {vdd} 3062.5p {vdd} 3077.5p 0 8250.0p 0
+ 8265.0p {vdd} 8312.5p {vdd} 8327.5p 0 8812.5p 0 8827.5p {vdd} 13812.5p {vdd} 13827.5p 0
+ 13875.0p 0 13890.0p {vdd} 14875.0p {vdd} 14890.0p 0 18875.0p 0 18890.0p {vdd} 18937.5p {vdd}
+ 18952.5p 0 19437.5p 0 19452.5p {vdd} 24437.5p {vdd} 24452.5p 0 24500.0p 0 24515.0p {vdd} )
Rain agg_src agg_in 100

* VICTIM
Xdrv drv_in txpad vdd 0 pulse_drv
Xtxpad txpad 0 pad
Xrxpad rxpad 0 pad
Xlatch rxpad 0 osp osn out out_b vdd 0 rx_latch
Xdac 0 0 0 0 0 code_hi osp osn vdd 0 offset_dac

* AGGRESSOR
Xadrv agg_in aggtx vdd_agg 0 pulse_drv
Xatxpad aggtx 0 pad
Xarxpad aggrx 0 pad
Xalatch aggrx 0 aosp aosn aout aout_b vdd_agg 0 rx_latch
Xadac 0 0 0 0 0 code_hi aosp aosn vdd_agg 0 offset_dac

* CHANNEL
Xch txpad rxpad aggtx aggrx 0 trace_pair

* START IN THE IDLE STATE
* The latch's inner nodes are held through the operating point, because a .nodeset
* that named the output nets by their inner names was ignored and the DC point could
* land in either state. The outputs stay free, since the state resistor loads them.
.ic v(xlatch.hc)=0 v(xlatch.hd)={vdd}
.ic v(xalatch.hc)={vdd} v(xalatch.hd)=0

.tran 1p 25.5n
.control
run
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(drv_in) v(rxpad) v(xlatch.vrc) v(out)
echo "pulse run done"
.endc
.end
