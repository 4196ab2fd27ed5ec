* majnull channel
.subckt majnull in clk rst_n gain3 gain2 gain1 gain0 sense1 sense0 cal_all d3 d2 d1 d0 cal_done
+ ibias iref vdda vssa vddd

* bias, with the servo loop closed
xbias ibias vtail vb in servo servo vdda vssa bias

* chain
xchain in outp outn vb vtail
+ c0x1 c0x2 c0x3 c1x1 c1x2 c1x3 c2x1 c2x2 c2x3 c3x1 c3x2 c3x3 c4x1 c4x2 c4x3
+ c5x1 c5x2 c5x3 c6x1 c6x2 c6x3 g1 g2 g3 g4 g5 g6 sel1k sel10k sel100k inon shorton
+ vdda vssa chain

* slicer
xslicer outp outn clk centre_en outer_en iref vtail d0 d1 d2 d3 vdda vssa slicer

* pins into the controller, with hysteresis
* Between 30 and 70 % of VDDD the bridge reports an unknown level, which the controller ignores,
* so an input that lingers at mid-supply (a comparator output near balance) makes one event and
* not a string of them.
abridge_in [clk rst_n d1 gain3 gain2 gain1 gain0 sense1 sense0 cal_all]
+ [logic_clk logic_rst_n logic_centre logic_gain3 logic_gain2 logic_gain1 logic_gain0
+ logic_sense1 logic_sense0 logic_cal_all] logic_in
.model logic_in adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=50p fall_delay=50p)

* controller, co-simulated; the bench defines the model majnull_logic
* The wrapper keeps the clock enables, cal_busy and cal_done in a vector of their own, listed first.
acontroller [logic_cal_all logic_sense1 logic_sense0 logic_gain3 logic_gain2 logic_gain1
+ logic_gain0 logic_centre logic_rst_n logic_clk]
+ [logic_outer_en logic_centre_en logic_busy logic_done logic_shorton logic_inon logic_sel100k logic_sel10k logic_sel1k logic_g6
+ logic_g5 logic_g4 logic_g3 logic_g2 logic_g1 logic_c6x1 logic_c6x2 logic_c6x3 logic_c5x1
+ logic_c5x2 logic_c5x3 logic_c4x1 logic_c4x2 logic_c4x3 logic_c3x1 logic_c3x2 logic_c3x3
+ logic_c2x1 logic_c2x2 logic_c2x3 logic_c1x1 logic_c1x2 logic_c1x3 logic_c0x1 logic_c0x2
+ logic_c0x3] majnull_logic

* controller outputs onto the switch drivers
abridge_out [logic_outer_en logic_centre_en logic_busy logic_done logic_shorton logic_inon logic_sel100k logic_sel10k logic_sel1k
+ logic_g6 logic_g5 logic_g4 logic_g3 logic_g2 logic_g1 logic_c6x1 logic_c6x2 logic_c6x3 logic_c5x1
+ logic_c5x2 logic_c5x3 logic_c4x1 logic_c4x2 logic_c4x3 logic_c3x1 logic_c3x2 logic_c3x3
+ logic_c2x1 logic_c2x2 logic_c2x3 logic_c1x1 logic_c1x2 logic_c1x3 logic_c0x1 logic_c0x2
+ logic_c0x3]
+ [outer_en centre_en cal_busy cal_done shorton inon sel100k sel10k sel1k g6 g5 g4 g3 g2 g1 c6x1 c6x2 c6x3 c5x1 c5x2
+ c5x3 c4x1 c4x2 c4x3 c3x1 c3x2 c3x3 c2x1 c2x2 c2x3 c1x1 c1x2 c1x3 c0x1 c0x2 c0x3] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n)
.ends majnull
