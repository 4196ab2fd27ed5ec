* lna
.subckt lna inp inn outp outn vtail x1 x1b x2 x2b x3 x3b vdda vssa

* input pair
* Nine fingers of the servo's 2 um replica device at its current density, so the bias fixes gm.
* 18 um2 of gate gives about 1.3 mV of pair offset sigma and keeps IN's capacitance low.
xm1 outn inp source vssa sg13_lv_nmos w=18u l=1u ng=9
xm2 outp inn source vssa sg13_lv_nmos w=18u l=1u ng=9

* tail, 31.5 uA in 2 um fingers like the replica's
xtail source vtail vssa vssa sg13_lv_nmos w=18u l=2u ng=9

* trim, +/-30 mV at the output with 286 Ohm units
xtrim vdda legp legn x1 x1b x2 x2b x3 x3b vdda vssa trim lunit=0.84u wswitch=16u

* loads, 13.6 kOhm a leg with the trim's mean for 10 dB
xrloadp legp outp vssa rppd w=1u l=46.9u
xrloadn legn outn vssa rppd w=1u l=46.9u

* pole near 12 MHz with the next stage and the drawn core's wiring
xcload outp outn cap_cmim w=17.8u l=17.8u
.ends lna
