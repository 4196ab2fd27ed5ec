* pga6
.subckt pga6 inp inn outp outn vtail g x1 x1b x2 x2b x3 x3b vdda vssa lunit=1u cside=10.7u

* common-mode drop
* Carries the whole tail, so it lowers the output common mode without touching the gain. The
* 0.25 V total drop keeps the 3 dB stage's input low enough for its output swing.
xrcm vdda top vssa rppd w=1u l=79.8u

* trim
xtrim top legp legn x1 x1b x2 x2b x3 x3b vdda vssa trim lunit={lunit} wswitch=8u

* loads for a gain of 2
* The leg is 1.17 R_ref, set at tt for a gain of 2 once the pair's output resistance has taken
* about 12 % of it. Each load gives up the length that its trim's mean adds, so every stage has
* the same leg.
xrloadp legp outp vssa rppd w=1u l={134.5u-3.5*lunit}
xrloadn legn outn vssa rppd w=1u l={134.5u-3.5*lunit}

* input pair, two fingers of the replica device
xm1 outn inp source vssa sg13_lv_nmos w=4u l=1u ng=2
xm2 outp inn source vssa sg13_lv_nmos w=4u l=1u ng=2

* tail, 7 uA in 2 um fingers
xtail source vtail vssa vssa sg13_lv_nmos w=4u l=2u ng=2

* load shunt
* Twice the leg's working load (R_L with the pair's output resistance, 31 kOhm) across the
* outputs halves the gain. The switch sits at the middle, where it sees only common mode and a
* full gate drive.
xrshuntp outp shuntp vssa rppd w=1u l=121u
xshunt shuntp g shuntn vdda sg13_lv_pmos w=2u l=0.13u
xrshuntn shuntn outn vssa rppd w=1u l=121u

* pole near 12 MHz with the next stage
xcload outp outn cap_cmim w={cside} l={cside}
.ends pga6
