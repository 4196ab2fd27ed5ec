* flash slicer
.subckt slicer outp outn clk iref vtail d0 d1 d2 d3 vdda vssa

* reference ladder
xladder iref vtail hi4 hi3 hi2 hi1 mid lo1 lo2 lo3 lo4 vdda vssa ladder

* clock buffer on VDDA
xclk_in_p clk_b clk vdda vdda sg13_lv_pmos w=1u l=0.13u
xclk_in_n clk_b clk vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xclk_out_p clk_cmp clk_b vdda vdda sg13_lv_pmos w=4u l=0.13u
xclk_out_n clk_cmp clk_b vssa vssa sg13_lv_nmos w=2u l=0.13u

* comparators at -VT/2, 0, +VT and +2VT
xcmp0 outp outn lo1 hi1 clk_cmp d0 vdda vssa comparator
xcmp1 outp outn mid mid clk_cmp d1 vdda vssa comparator
xcmp2 outp outn hi2 lo2 clk_cmp d2 vdda vssa comparator
xcmp3 outp outn hi4 lo4 clk_cmp d3 vdda vssa comparator

* tap decoupling
* Each tap carries about as much capacitance per gate as the chain outputs do, so the clock
* edge kicks the reference and signal pairs alike and their gm stay equal at the decision.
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
cwire_clk_cmp clk_cmp vssa 10f
cwire_clk_b clk_b vssa 1f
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
