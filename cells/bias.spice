* Bias block
.subckt bias ibias vtail vb sink eaout tailin vdda vssa

* sink IBIAS in 20 stacked diode units of 100 nA, 10 um long for matching
xinputcas ibias ibias stack vssa sg13_lv_nmos w=10u l=10u ng=20
xinput stack stack vssa vssa sg13_lv_nmos w=10u l=10u ng=20

* filter the input node with 0.94 pF
* It also keeps the transient solver off this stiff node, where it stalled after the supply ramp.
xcinput ibias vssa cap_cmim w=25u l=25u

* sink 100 nA with one cascoded unit, whose drain then matches the input
xsinkcas sink ibias sinkmid vssa sg13_lv_nmos w=0.5u l=10u
xsink sinkmid stack vssa vssa sg13_lv_nmos w=0.5u l=10u

* draw 0.5 uA through R_ref with five cascoded units
xchaincas gate2 ibias chainmid vssa sg13_lv_nmos w=2.5u l=10u ng=5
xchain chainmid stack vssa vssa sg13_lv_nmos w=2.5u l=10u ng=5

* draw the same 0.5 uA from the replica output, built like the chain sink so that both match
xmatchcas out2 ibias matchmid vssa sg13_lv_nmos w=2.5u l=10u ng=5
xmatch matchmid stack vssa vssa sg13_lv_nmos w=2.5u l=10u ng=5

* bias the level shifters with ten units each
* A shifter's VGS moves by nVt times its current's relative error, against a 15 mV replica step,
* so each sink carries 1 uA on 50 um2 of gate.
xshiftsink1 shift1 stack vssa vssa sg13_lv_nmos w=5u l=10u ng=10
xshiftsink2 shift2 stack vssa vssa sg13_lv_nmos w=5u l=10u ng=10

* bias the error amplifier with three units, not cascoded to keep headroom at 1.08 V
xeatail eatail stack vssa vssa sg13_lv_nmos w=1.5u l=10u ng=3

* pull the tail gate down with ten units, the current that sets the second pole
xpulldown vtail stack vssa vssa sg13_lv_nmos w=5u l=10u ng=10

* feed the pMOS reference with two units
xprefcas pref ibias prefmid vssa sg13_lv_nmos w=1u l=10u ng=2
xprefsink prefmid stack vssa vssa sg13_lv_nmos w=1u l=10u ng=2

* hang the replica gates 0.1 V below vdda where a PGA input sits (184 kOhm)
xrtop vdda gate1 vssa rppd w=1u l=714u

* set R_ref to 30.7 kOhm at tt, 1/gm of the replica device at 1.75 uA
xrref gate1 gate2 vssa rppd w=1u l=119u

* load the replica with copies of R_ref, small enough that it keeps its sign at any tail current
xload1 vdda out1 vssa rppd w=1u l=119u
xload2 vdda out2 vssa rppd w=1u l=119u

* copy the PGA input device at its density in 2 um fingers, 8 um long: at the same W/L its gm/Id is
* within 1.4 % of the 1 um device at every corner, and 64 times the area cuts the pair's offset,
* which the 15 mV step would otherwise turn into 26 % of gm per sigma. The tail is one 2 um finger
* as every chain tail must be.
xreplica1 out1 gate1 source vssa sg13_lv_nmos w=16u l=8u ng=8
xreplica2 out2 gate2 source vssa sg13_lv_nmos w=16u l=8u ng=8
xreplicatail source vtail vssa vssa sg13_lv_nmos w=2u l=2u

* shift the replica outputs down by a VGS to give the amplifier headroom, with area for offset
xshift1 vdda out1 shift1 vssa sg13_lv_nmos w=16u l=8u ng=8
xshift2 vdda out2 shift2 vssa sg13_lv_nmos w=16u l=8u ng=8

* amplify the error with a long pair for gain and a mirror at the density of the tail gate driver
xea1 mirror shift2 eatail vssa sg13_lv_nmos w=16u l=8u ng=8
xea2 eaout shift1 eatail vssa sg13_lv_nmos w=16u l=8u ng=8
xeaload1 mirror mirror vdda vdda sg13_lv_pmos w=6u l=8u
xeaload2 eaout mirror vdda vdda sg13_lv_pmos w=6u l=8u

* drive the tail gates, wide for a low VSG at 1 uA, with 0.34 pF of Miller compensation
* The Miller capacitor hangs on tailin, so that a break between eaout and tailin cuts the servo loop
* alone and leaves the local Miller loop closed.
xdriver vtail tailin vdda vdda sg13_lv_pmos w=10u l=2u
xmiller tailin vtail cap_cmim w=15u l=15u

* turn the driver off when a fast supply ramp overdrives the tails and out1 falls by 0.3 V.
* Its source sits on gate1, so it leaks only picoamperes in normal operation.
xkick eaout out1 gate1 vdda sg13_lv_pmos w=0.5u l=4u

* mirror 1 uA into vb from a 0.2 uA pMOS reference, long for matching
xpref pref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=2
xvbsource vb pref vdda vdda sg13_lv_pmos w=10u l=4u ng=10

* set vb with a strongly inverted diode and 24 kOhm, the pair with the least corner spread
xvbres vb vbdiode vssa rppd w=1u l=93u
xvbdiode vbdiode vbdiode vssa vssa sg13_lv_nmos w=0.3u l=10u

* decouple vb with 3 pF
xvbcap vb vssa cap_cmim w=45u l=45u

.ends
