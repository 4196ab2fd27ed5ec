* pga3
.subckt pga3 inp inn outp outn vtail g x1 x1b x2 x2b x3 x3b vdda vssa lunit=1u

* trim
xtrim vdda legp legn x1 x1b x2 x2b x3 x3b vdda vssa trim lunit={lunit} wswitch=8u

* loads
* 60 kOhm a leg lets the 7 uA tail swing +/-250 mV linearly. The output common mode is then
* VDDA - 0.21 V, where the slicer's ladder expects it.
xrloadp legp outp vssa rppd w=1u l={231.5u-3.5*lunit}
xrloadn legn outn vssa rppd w=1u l={231.5u-3.5*lunit}

* input pair
xm1 outn inp sourcep vssa sg13_lv_nmos w=4u l=1u ng=2
xm2 outp inn sourcen vssa sg13_lv_nmos w=4u l=1u ng=2

* split tails, 3.5 uA each
xtailp sourcep vtail vssa vssa sg13_lv_nmos w=2u l=2u
xtailn sourcen vtail vssa vssa sg13_lv_nmos w=2u l=2u

* degeneration
* Gain is 2 R_L / (R_ref + R_s), a ratio of rppd resistors.
xrdegen sourcep sourcen vssa rppd w=1u l=165.4u

* load shunt, 4.83 times the load for 3 dB
xrshuntp outp shuntp vssa rppd w=1u l=560.1u
xshunt shuntp g shuntn vdda sg13_lv_pmos w=2u l=0.13u
xrshuntn shuntn outn vssa rppd w=1u l=560.1u

* no load capacitor: the slicer's four comparators alone put the pole near 12 MHz
.ends pga3
