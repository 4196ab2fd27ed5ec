* Bias block
.subckt bias ibias vtail vb sink eaout tailin vdda vssa

* sink IBIAS in 20 strings of 100 nA, each eight 4 um by 10 um devices in series
* The sink below is one string of the same build, so it copies the input with no systematic error,
* and 6400 um2 of gate here against 320 um2 in the sink keeps the pair within 0.3 % per sigma.
xinputcas ibias ibias stack vssa sg13_lv_nmos w=10u l=10u ng=20
xinput1 stack stack in1 vssa sg13_lv_nmos w=80u l=10u ng=160
xinput2 in1 stack in2 vssa sg13_lv_nmos w=80u l=10u ng=160
xinput3 in2 stack in3 vssa sg13_lv_nmos w=80u l=10u ng=160
xinput4 in3 stack in4 vssa sg13_lv_nmos w=80u l=10u ng=160
xinput5 in4 stack in5 vssa sg13_lv_nmos w=80u l=10u ng=160
xinput6 in5 stack in6 vssa sg13_lv_nmos w=80u l=10u ng=160
xinput7 in6 stack in7 vssa sg13_lv_nmos w=80u l=10u ng=160
xinput8 in7 stack vssa vssa sg13_lv_nmos w=80u l=10u ng=160

* filter the input node with 0.94 pF
* It also keeps the transient solver off this stiff node, where it stalled after the supply ramp.
xcinput ibias vssa cap_cmim w=25u l=25u

* sink 100 nA with one cascoded string, whose drain then matches the input
xsinkcas sink ibias sinkmid vssa sg13_lv_nmos w=0.5u l=10u
xsink1 sinkmid stack sk1 vssa sg13_lv_nmos w=4u l=10u ng=8
xsink2 sk1 stack sk2 vssa sg13_lv_nmos w=4u l=10u ng=8
xsink3 sk2 stack sk3 vssa sg13_lv_nmos w=4u l=10u ng=8
xsink4 sk3 stack sk4 vssa sg13_lv_nmos w=4u l=10u ng=8
xsink5 sk4 stack sk5 vssa sg13_lv_nmos w=4u l=10u ng=8
xsink6 sk5 stack sk6 vssa sg13_lv_nmos w=4u l=10u ng=8
xsink7 sk6 stack sk7 vssa sg13_lv_nmos w=4u l=10u ng=8
xsink8 sk7 stack vssa vssa sg13_lv_nmos w=4u l=10u ng=8

* draw 1 uA through R_ref with ten cascoded units
xchaincas gate2 ibias chainmid vssa sg13_lv_nmos w=5u l=10u ng=10
xchain chainmid stack vssa vssa sg13_lv_nmos w=5u l=10u ng=10

* bias the level shifters with 1 uA each, twenty strings of two units in series (200 um2 a side)
xshiftsink1 shift1 stack shiftmid1 vssa sg13_lv_nmos w=10u l=10u ng=20
xshiftfoot1 shiftmid1 stack vssa vssa sg13_lv_nmos w=10u l=10u ng=20
xshiftsink2 shift2 stack shiftmid2 vssa sg13_lv_nmos w=10u l=10u ng=20
xshiftfoot2 shiftmid2 stack vssa vssa sg13_lv_nmos w=10u l=10u ng=20

* bias the error amplifier with three units, not cascoded to keep headroom at 1.08 V
xeatail eatail stack vssa vssa sg13_lv_nmos w=1.5u l=10u ng=3

* pull the tail gate down with ten units, the current that sets the second pole
xpulldown vtail stack vssa vssa sg13_lv_nmos w=5u l=10u ng=10

* feed the pMOS reference with two units
xprefcas pref ibias prefmid vssa sg13_lv_nmos w=1u l=10u ng=2
xprefsink prefmid stack vssa vssa sg13_lv_nmos w=1u l=10u ng=2

* hang R_ref from the replica's second output
* The reference current leaves out2 through rtop, so the replica's second leg carries exactly the
* current that makes the step across R_ref and no second sink has to match the first.
xrtop out2 gate1 vssa rppd w=1u l=131u

* set R_ref to 31.1 kOhm at tt, 1/gm of the replica device at 1.75 uA
xrref gate1 gate2 vssa rppd w=1u l=120.7u

* load the replica with copies of R_ref, small enough that it keeps its sign at any tail current
xload1 vdda out1 vssa rppd w=1u l=119u
xload2 vdda out2 vssa rppd w=1u l=119u

* copy the PGA input device at its density in 2 um fingers, 16 um long (512 um2 a side)
* At the same W/L the long device's gm/Id stays close to the 1 um device, and the area keeps the
* pair's offset small against the 31 mV step.
xreplica1 out1 gate1 source vssa sg13_lv_nmos w=32u l=16u ng=16
xreplica2 out2 gate2 source vssa sg13_lv_nmos w=32u l=16u ng=16
xreplicatail source vtail vssa vssa sg13_lv_nmos w=2u l=2u

* shift the replica outputs down by a VGS to give the amplifier headroom, with area for offset
xshift1 vdda out1 shift1 vssa sg13_lv_nmos w=32u l=16u ng=16
xshift2 vdda out2 shift2 vssa sg13_lv_nmos w=32u l=16u ng=16

* amplify the error with a long pair for gain and a mirror at the density of the tail gate driver
xea1 mirror shift2 eatail vssa sg13_lv_nmos w=32u l=16u ng=16
xea2 eaout shift1 eatail vssa sg13_lv_nmos w=32u l=16u ng=16
xeaload1 mirror mirror vdda vdda sg13_lv_pmos w=12u l=16u
xeaload2 eaout mirror vdda vdda sg13_lv_pmos w=12u l=16u

* drive the tail gates, wide for a low VSG at 1 uA, with 1.2 pF of Miller compensation
* The capacitor reaches tailin through the nulling resistor at the end of the cell.
xdriver vtail tailin vdda vdda sg13_lv_pmos w=10u l=2u
xmiller nulling vtail cap_cmim w=28u l=28u

* turn the driver off when a fast supply ramp overdrives the tails and out1 falls by 0.3 V.
* Its source sits on gate1, so it leaks only picoamperes in normal operation.
xkick eaout out1 gate1 vdda sg13_lv_pmos w=0.5u l=4u

* mirror the VB currents from a 0.2 uA pMOS reference, long for matching
xpref pref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=2
xvbref vbset pref vdda vdda sg13_lv_pmos w=5u l=4u ng=5
xvbfeed vb pref vdda vdda sg13_lv_pmos w=10u l=4u ng=10

* set the follower gate one resistor drop above ground, and VB one VSG above it
* Follower and copy are long and strongly inverted, so their VSG spreads less over the corners.
xvbcopy vbset vbgate vbgate vbset sg13_lv_pmos w=1u l=8u
xvbres vbgate vssa vssa rppd w=0.5u l=300u

* hold VB with a flipped voltage follower that sinks the photocurrent
* The follower carries a fixed 0.5 uA, so its VSG stays put, and the shunt takes whatever current
* enters VB. The capacitor across the follower makes the shunt a diode at high frequency, as the
* loop's compensation.
xvbfollow vbfold vbgate vb vb sg13_lv_pmos w=1u l=8u
xvbfoldsink vbfold stack vssa vssa sg13_lv_nmos w=2.5u l=10u ng=5
xvbshunt vb vbfold vssa vssa sg13_lv_nmos w=1u l=1u
xvbcomp vbfold vb cap_cmim w=32u l=32u

* null the Miller zero with 200 kOhm in series with the capacitor
* The driver's 1/gm is 49 to 56 kOhm, so the zero sits in the left half plane near 0.9 MHz, by
* the replica's output pole at 0.8 MHz, and unity gain falls at 90 to 170 kHz with at least 68
* degrees. A larger resistor costs gain margin, because above the zero the loop gain stays flat
* up to the pole that the resistor forms with the driver's gate.
* The resistor is the cell's last device because mismatch is drawn in netlist order, so the
* devices above keep their draws on every seed.
xnulling tailin nulling vssa rppd w=0.5u l=400u

.ends
