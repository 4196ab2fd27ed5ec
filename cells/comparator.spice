* preamplified StrongARM comparator
.subckt comparator inp inn refp refn clk q vtail vdda vssa ldegen=1u

* preamplifier tails on the servo gate, one for each pair
* Each pair has its own tail, so a common-mode difference between the ladder and the chain
* output cannot steer current from one pair to the other; with one shared tail a 30 mV
* difference pulled every outer threshold about 20 mV towards zero. 2 um2 each keeps the
* load on vtail small. Eight tails of 48 um2 slowed the servo's start-up to 20 us.
xtail_s tail_s vtail vssa vssa sg13_lv_nmos w=0.5u l=4u
xtail_r tail_r vtail vssa vssa sg13_lv_nmos w=0.5u l=4u

* leg degeneration
* Set by ldegen for each threshold, so that both pairs stay linear out to the reference.
xdegen_sp source_sp tail_s vssa rppd w=0.5u l={ldegen}
xdegen_sn source_sn tail_s vssa rppd w=0.5u l={ldegen}
xdegen_rp source_rp tail_r vssa rppd w=0.5u l={ldegen}
xdegen_rn source_rn tail_r vssa rppd w=0.5u l={ldegen}

* signal and reference pairs
* The pairs run continuously, so the clock edge no longer sets their gm at the decision. Both
* pairs have one geometry, because the threshold follows the ratio of their gm and a longer
* reference pair sat at another threshold voltage.
xsig_p pre_n inp source_sp vssa sg13_lv_nmos w=4u l=2u
xsig_n pre_p inn source_sn vssa sg13_lv_nmos w=4u l=2u
xref_p pre_p refp source_rp vssa sg13_lv_nmos w=4u l=2u
xref_n pre_n refn source_rn vssa sg13_lv_nmos w=4u l=2u

* preamplifier loads
* 450 kOhm at about 0.55 uA a side leaves 0.11 V across the input pairs at fast_hot.
xload_p vdda pre_p vssa rppd w=0.5u l=865u
xload_n vdda pre_n vssa rppd w=0.5u l=865u

* StrongARM, small behind the preamplifier
xclock common clk vssa vssa sg13_lv_nmos w=2u l=0.13u
xin_p left pre_p common vssa sg13_lv_nmos w=4u l=0.5u
xin_n right pre_n common vssa sg13_lv_nmos w=4u l=0.5u
xlatch_n1 out_l out_r left vssa sg13_lv_nmos w=2u l=0.25u
xlatch_n2 out_r out_l right vssa sg13_lv_nmos w=2u l=0.25u
xlatch_p1 out_l out_r vdda vdda sg13_lv_pmos w=2u l=0.25u
xlatch_p2 out_r out_l vdda vdda sg13_lv_pmos w=2u l=0.25u

* precharge while clk is low
xreset_l out_l clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xreset_r out_r clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xreset_left left clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xreset_right right clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u

* metastability filter
* Near balance both outputs sag together. Each side is an inverter supplied from the opposite
* output, so set or reset rises only once the outputs have split, and the SR latch state never
* loads the StrongARM outputs unequally.
xfilter_lp set out_l out_r vdda sg13_lv_pmos w=1u l=0.13u
xfilter_ln set out_l vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xfilter_rp reset out_r out_l vdda sg13_lv_pmos w=1u l=0.13u
xfilter_rn reset out_r vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* NOR SR latch
xnor_q_p1 q_p q_bar vdda vdda sg13_lv_pmos w=1u l=0.13u
xnor_q_p2 q reset q_p vdda sg13_lv_pmos w=1u l=0.13u
xnor_q_n1 q q_bar vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xnor_q_n2 q reset vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xnor_qb_p1 q_bar_p q vdda vdda sg13_lv_pmos w=1u l=0.13u
xnor_qb_p2 q_bar set q_bar_p vdda sg13_lv_pmos w=1u l=0.13u
xnor_qb_n1 q_bar q vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xnor_qb_n2 q_bar set vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* estimated wire loads
cwire_tail_s tail_s vssa 1f
cwire_tail_r tail_r vssa 1f
cwire_source_sp source_sp vssa 1f
cwire_source_sn source_sn vssa 1f
cwire_source_rp source_rp vssa 1f
cwire_source_rn source_rn vssa 1f
cwire_pre_p pre_p vssa 2f
cwire_pre_n pre_n vssa 2f
cwire_common common vssa 1f
cwire_left left vssa 1f
cwire_right right vssa 1f
cwire_out_l out_l vssa 1f
cwire_out_r out_r vssa 1f
cwire_set set vssa 1f
cwire_reset reset vssa 1f
cwire_q_p q_p vssa 0.5f
cwire_q_bar_p q_bar_p vssa 0.5f
cwire_q q vssa 1f
cwire_q_bar q_bar vssa 1f
.ends
