* trim crossbar
* Three crossbars in series between the stage's common top node and its two load legs. Each leg
* passes through exactly one switch of every crossbar, so switch resistance is equal in both legs
* in every state. The crossbars swap the lines below them, so the controls are the code's
* differences: x1 = b2^b1, x2 = b1^b0, x3 = b0 moves r4, r2 and r1 into leg n for each bit set.
.subckt trim top p n x1 x1b x2 x2b x3 x3b vdda vssa lunit=1u wswitch=8u

* r4: four units, in line a above x1
xr4a top a4a vssa rppd w=1u l={lunit}
xr4b a4a a4b vssa rppd w=1u l={lunit}
xr4c a4b a4c vssa rppd w=1u l={lunit}
xr4d a4c a0 vssa rppd w=1u l={lunit}

* crossbar x1 (line b is the top node itself)
xs1a a1 x1 a0 vdda sg13_lv_pmos w={wswitch} l=0.13u
xs1b b1 x1 top vdda sg13_lv_pmos w={wswitch} l=0.13u
xs1c b1 x1b a0 vdda sg13_lv_pmos w={wswitch} l=0.13u
xs1d a1 x1b top vdda sg13_lv_pmos w={wswitch} l=0.13u

* r2: two units, in line a above x2
xr2a a1 a2a vssa rppd w=1u l={lunit}
xr2b a2a a1r vssa rppd w=1u l={lunit}

* crossbar x2
xs2a a2 x2 a1r vdda sg13_lv_pmos w={wswitch} l=0.13u
xs2b b2 x2 b1 vdda sg13_lv_pmos w={wswitch} l=0.13u
xs2c b2 x2b a1r vdda sg13_lv_pmos w={wswitch} l=0.13u
xs2d a2 x2b b1 vdda sg13_lv_pmos w={wswitch} l=0.13u

* r1: one unit, in line a above x3
xr1a a2 a2r vssa rppd w=1u l={lunit}

* crossbar x3 onto the legs
xs3a p x3 a2r vdda sg13_lv_pmos w={wswitch} l=0.13u
xs3b n x3 b2 vdda sg13_lv_pmos w={wswitch} l=0.13u
xs3c n x3b a2r vdda sg13_lv_pmos w={wswitch} l=0.13u
xs3d p x3b b2 vdda sg13_lv_pmos w={wswitch} l=0.13u
.ends trim
