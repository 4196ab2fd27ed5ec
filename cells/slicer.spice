* flash slicer
.subckt slicer outp outn clk centre_en outer_en iref vtail d0 d1 d2 d3 vdda vssa

* reference ladder
xladder iref vtail hi4 hi3 hi2 hi1 mid lo1 lo2 lo3 lo4 vdda vssa ladder

* gate the centre comparator's clock on VDDA
* A comparator whose enable is low stays in precharge and its SR latch holds the last decision.
* Each buffer has 1 um of pMOS for every comparator it drives, the edge rate of the single
* buffer that clocked all four before. The gates are 0.3 um long: with minimum-length gates on
* the clock pin, transient runs stopped in the solver as the clock's rising edge turned them on.
xgate_centre_p1 clk_b_centre clk vdda vdda sg13_lv_pmos w=2u l=0.3u
xgate_centre_p2 clk_b_centre centre_en vdda vdda sg13_lv_pmos w=2u l=0.3u
xgate_centre_n1 clk_b_centre clk gate_centre vssa sg13_lv_nmos w=2u l=0.3u
xgate_centre_n2 gate_centre centre_en vssa vssa sg13_lv_nmos w=2u l=0.3u
xbuf_centre_p clk_centre clk_b_centre vdda vdda sg13_lv_pmos w=1u l=0.13u
xbuf_centre_n clk_centre clk_b_centre vssa vssa sg13_lv_nmos w=0.5u l=0.13u

* gate the outer comparators' clock
xgate_outer_p1 clk_b_outer clk vdda vdda sg13_lv_pmos w=2u l=0.3u
xgate_outer_p2 clk_b_outer outer_en vdda vdda sg13_lv_pmos w=2u l=0.3u
xgate_outer_n1 clk_b_outer clk gate_outer vssa sg13_lv_nmos w=2u l=0.3u
xgate_outer_n2 gate_outer outer_en vssa vssa sg13_lv_nmos w=2u l=0.3u
xbuf_outer_p clk_outer clk_b_outer vdda vdda sg13_lv_pmos w=3u l=0.13u
xbuf_outer_n clk_outer clk_b_outer vssa vssa sg13_lv_nmos w=1.5u l=0.13u

* comparators at -VT/2, 0, +VT and +2VT
* Each preamplifier is degenerated just enough to stay linear out to its own reference, which
* keeps its gain at threshold as high as its tail current allows.
xcmp0 outp outn lo1 hi1 clk_outer d0 vtail vdda vssa comparator ldegen=60u
xcmp1 outp outn mid mid clk_centre d1 vtail vdda vssa comparator ldegen=0.5u
xcmp2 outp outn hi2 lo2 clk_outer d2 vtail vdda vssa comparator ldegen=240u
xcmp3 outp outn hi4 lo4 clk_outer d3 vtail vdda vssa comparator ldegen=480u

* pga3 pole capacitance
* The comparators' gates alone leave the last stage's pole too high, so this MIM brings it back
* near 12 MHz at tt.
xpole_p outp vssa cap_cmim w=3.3u l=3.3u
xpole_n outn vssa cap_cmim w=3.3u l=3.3u

* tap decoupling
xdecouple_hi4 hi4 vssa cap_cmim w=5.2u l=5.2u
xdecouple_hi2 hi2 vssa cap_cmim w=5.2u l=5.2u
xdecouple_hi1 hi1 vssa cap_cmim w=5.2u l=5.2u
xdecouple_mid mid vssa cap_cmim w=7.3u l=7.3u
xdecouple_lo1 lo1 vssa cap_cmim w=5.2u l=5.2u
xdecouple_lo2 lo2 vssa cap_cmim w=5.2u l=5.2u
xdecouple_lo4 lo4 vssa cap_cmim w=5.2u l=5.2u

* estimated wire loads
cwire_outp outp vssa 10f
cwire_outn outn vssa 10f
cwire_clk_centre clk_centre vssa 4f
cwire_clk_outer clk_outer vssa 8f
cwire_clk_b_centre clk_b_centre vssa 1f
cwire_clk_b_outer clk_b_outer vssa 1f
cwire_hi4 hi4 vssa 3f
cwire_hi2 hi2 vssa 3f
cwire_hi1 hi1 vssa 3f
cwire_mid mid vssa 4f
cwire_lo1 lo1 vssa 3f
cwire_lo2 lo2 vssa 3f
cwire_lo4 lo4 vssa 3f
cwire_d0 d0 vssa 5f
cwire_d1 d1 vssa 5f
cwire_d2 d2 vssa 5f
cwire_d3 d3 vssa 5f
.ends
