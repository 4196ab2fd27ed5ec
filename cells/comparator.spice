* four-input StrongARM comparator
.subckt comparator inp inn refp refn clk q vdda vssa

* gate resistors, 2 kOhm
* Isolated by 40 kOhm, a precharging comparator lifted its gates past VDDA at clock edges and
* channel runs stopped in the solver. 2 kOhm ties the gates to their drivers.
xgate_sp gate_sp inp vssa rppd w=0.5u l=3.88u
xgate_sn gate_sn inn vssa rppd w=0.5u l=3.88u
xgate_rp gate_rp refp vssa rppd w=0.5u l=3.88u
xgate_rn gate_rn refn vssa rppd w=0.5u l=3.88u

* clocked tails, one for each pair
* 6 kOhm of degeneration sets each pair's current, so a common-mode difference between the
* ladder and the chain output moves the pair currents, and so the threshold, only about 2%
* per 25 mV. A shared tail doubles that.
xtail_s tail_s clk vssa vssa sg13_lv_nmos w=4u l=0.13u
xtail_r tail_r clk vssa vssa sg13_lv_nmos w=4u l=0.13u
xdegen_s common_s tail_s vssa rppd w=1u l=23u
xdegen_r common_r tail_r vssa rppd w=1u l=23u

* signal and reference pairs
* 8 um2 each gives 1.38 mV of Vth sigma a device, 2.8 mV for the four.
xsig_p left gate_sp common_s vssa sg13_lv_nmos w=8u l=1u ng=2
xsig_n right gate_sn common_s vssa sg13_lv_nmos w=8u l=1u ng=2
xref_p right gate_rp common_r vssa sg13_lv_nmos w=8u l=1u ng=2
xref_n left gate_rn common_r vssa sg13_lv_nmos w=8u l=1u ng=2

* cross-coupled latch
* The pairs hand over to the latch late in the decision, so its mismatch is hardly divided
* down. 4 um2 devices bring its share to about 6 mV.
xlatch_n1 out_l out_r left vssa sg13_lv_nmos w=4u l=1u
xlatch_n2 out_r out_l right vssa sg13_lv_nmos w=4u l=1u
xlatch_p1 out_l out_r vdda vdda sg13_lv_pmos w=4u l=1u
xlatch_p2 out_r out_l vdda vdda sg13_lv_pmos w=4u l=1u

* precharge while clk is low
xreset_l out_l clk vdda vdda sg13_lv_pmos w=1u l=0.13u
xreset_r out_r clk vdda vdda sg13_lv_pmos w=1u l=0.13u
xreset_left left clk vdda vdda sg13_lv_pmos w=1u l=0.13u
xreset_right right clk vdda vdda sg13_lv_pmos w=1u l=0.13u

* metastability filter
* Near balance both outputs sag to mid-supply together. Each side is an inverter supplied from
* the opposite output, so set or reset rises only once the outputs have split by a pMOS
* threshold, and the SR latch never sees both. Its state then cannot load the outputs
* unequally, which made plain buffers flip every other decision.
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
.ends
