slicer threshold testbench
.include cells/slicer.spice

* stimulus switches and the window centres that the control block fills in
.param ramp_on=0 decide_on=0 hold_on=0
.param centre0=-0.05 centre1=0 centre2=0.1 centre3=0.2
.param window0=12.5m window1=8m window2=15m window3=20m
.param thr0=-0.05 thr1=0 thr2=0.1 thr3=0.2
.param period=250n ramp_start=13u hold_start=14.15u

* supply ramp, with the slicer's own VDDA current through vislicer
vdda vdda 0 pwl(0 0 10u {vdd})
vislicer vdda vdda_slicer 0

* tail bias from a diode-connected W=2u L=2u nMOS fed 3.5 uA
itail vdda vtail 3.5u
rtail vdda vtail 100meg
ctail vdda vtail 1p
xtail vtail vtail 0 0 sg13_lv_nmos w=2u l=2u

* IREF into the slicer
iref vdda iref 2u
rref vdda iref 100meg
cref vdda iref 1p

* 4 MHz clock at VDDD level, rising at 12 us and every period after
.include benches/clock.cir
xclock clk bench_clock start=12u period={period} level={vddd}

* enables at VDDD level, the outer one dropped for part of the hold run
venable_centre centre_source 0 {vddd}
rcentre centre_source centre_en 1k
venable_outer outer_source 0 pwl(0 {vddd} {hold_start} {vddd} {hold_start+2n} {vddd*(1-hold_on)})
router outer_source outer_en 1k

* pga3 output stand-in: 60 kOhm legs from VDDA - 0.21 V, 0.1 pF each
vcm vdda cm 0.21
eoutp source_p cm diff 0 0.5
eoutn source_n cm diff 0 -0.5
rp source_p outp 60k
rn source_n outn 60k
cp outp 0 0.1p
cn outn 0 0.1p

* differential input, the sum of the ramp, the overdrive steps and the hold run
* The ramp crosses each window at 1 mV a cycle going up and 2 mV a cycle coming down, and runs
* at up to 20 mV a cycle between windows. Times are in clock cycles from ramp_start.
vramp diff steps pwl(
+ 0 {-0.3*ramp_on}
+ {ramp_start} {-0.3*ramp_on}
+ {ramp_start+12*period} {(centre0-window0)*ramp_on}
+ {ramp_start+(12+2000*window0)*period} {(centre0+window0)*ramp_on}
+ {ramp_start+(14+2000*window0)*period} {(centre1-window1)*ramp_on}
+ {ramp_start+(14+2000*(window0+window1))*period} {(centre1+window1)*ramp_on}
+ {ramp_start+(18+2000*(window0+window1))*period} {(centre2-window2)*ramp_on}
+ {ramp_start+(18+2000*(window0+window1+window2))*period} {(centre2+window2)*ramp_on}
+ {ramp_start+(22+2000*(window0+window1+window2))*period} {(centre3-window3)*ramp_on}
+ {ramp_start+(22+2000*(window0+window1+window2+window3))*period} {(centre3+window3)*ramp_on}
+ {ramp_start+(27+2000*(window0+window1+window2+window3))*period} {0.3*ramp_on}
+ {ramp_start+(29+2000*(window0+window1+window2+window3))*period} {0.3*ramp_on}
+ {ramp_start+(34+2000*(window0+window1+window2+window3))*period} {(centre3+window3)*ramp_on}
+ {ramp_start+(34+2000*(window0+window1+window2)+3000*window3)*period} {(centre3-window3)*ramp_on}
+ {ramp_start+(38+2000*(window0+window1+window2)+3000*window3)*period} {(centre2+window2)*ramp_on}
+ {ramp_start+(38+2000*(window0+window1)+3000*(window2+window3))*period} {(centre2-window2)*ramp_on}
+ {ramp_start+(42+2000*(window0+window1)+3000*(window2+window3))*period} {(centre1+window1)*ramp_on}
+ {ramp_start+(42+2000*window0+3000*(window1+window2+window3))*period} {(centre1-window1)*ramp_on}
+ {ramp_start+(44+2000*window0+3000*(window1+window2+window3))*period} {(centre0+window0)*ramp_on}
+ {ramp_start+(44+3000*(window0+window1+window2+window3))*period} {(centre0-window0)*ramp_on}
+ {ramp_start+(56+3000*(window0+window1+window2+window3))*period} {-0.3*ramp_on})

* 1 mV overdrive steps, six cycles for each comparator
* Each value is set 130 ns after a rising edge and decided at the next one. Two cycles below
* the threshold let the input settle after the jump, then four alternate about it.
vsteps steps hold pwl(
+ 0 {(thr0-1m)*decide_on}
+ {12u+3*period+130n} {(thr0-1m)*decide_on}
+ {12u+5*period+130n} {(thr0-1m)*decide_on} {12u+5*period+131n} {(thr0+1m)*decide_on}
+ {12u+6*period+130n} {(thr0+1m)*decide_on} {12u+6*period+131n} {(thr0-1m)*decide_on}
+ {12u+7*period+130n} {(thr0-1m)*decide_on} {12u+7*period+131n} {(thr0+1m)*decide_on}
+ {12u+8*period+130n} {(thr0+1m)*decide_on} {12u+8*period+131n} {(thr0-1m)*decide_on}
+ {12u+9*period+130n} {(thr0-1m)*decide_on} {12u+9*period+131n} {(thr1-1m)*decide_on}
+ {12u+11*period+130n} {(thr1-1m)*decide_on} {12u+11*period+131n} {(thr1+1m)*decide_on}
+ {12u+12*period+130n} {(thr1+1m)*decide_on} {12u+12*period+131n} {(thr1-1m)*decide_on}
+ {12u+13*period+130n} {(thr1-1m)*decide_on} {12u+13*period+131n} {(thr1+1m)*decide_on}
+ {12u+14*period+130n} {(thr1+1m)*decide_on} {12u+14*period+131n} {(thr1-1m)*decide_on}
+ {12u+15*period+130n} {(thr1-1m)*decide_on} {12u+15*period+131n} {(thr2-1m)*decide_on}
+ {12u+17*period+130n} {(thr2-1m)*decide_on} {12u+17*period+131n} {(thr2+1m)*decide_on}
+ {12u+18*period+130n} {(thr2+1m)*decide_on} {12u+18*period+131n} {(thr2-1m)*decide_on}
+ {12u+19*period+130n} {(thr2-1m)*decide_on} {12u+19*period+131n} {(thr2+1m)*decide_on}
+ {12u+20*period+130n} {(thr2+1m)*decide_on} {12u+20*period+131n} {(thr2-1m)*decide_on}
+ {12u+21*period+130n} {(thr2-1m)*decide_on} {12u+21*period+131n} {(thr3-1m)*decide_on}
+ {12u+23*period+130n} {(thr3-1m)*decide_on} {12u+23*period+131n} {(thr3+1m)*decide_on}
+ {12u+24*period+130n} {(thr3+1m)*decide_on} {12u+24*period+131n} {(thr3-1m)*decide_on}
+ {12u+25*period+130n} {(thr3-1m)*decide_on} {12u+25*period+131n} {(thr3+1m)*decide_on}
+ {12u+26*period+130n} {(thr3+1m)*decide_on} {12u+26*period+131n} {(thr3-1m)*decide_on})

* hold run: input at 0, then +150 mV, then with the outer clock stopped -100 mV and +250 mV
vhold hold 0 pwl(0 0 13.63u 0 13.631u {0.15*hold_on} {hold_start+130n} {0.15*hold_on}
+ {hold_start+131n} {-0.1*hold_on} {hold_start+5*period+130n} {-0.1*hold_on}
+ {hold_start+5*period+131n} {0.25*hold_on})

xslicer outp outn clk centre_en outer_en iref vtail d0 d1 d2 d3 vdda_slicer 0 slicer

* The 1 TOhm shunt on every node (about 1 pA) went in against solver stops at fast_hot that
* came from the clock, and stays because every figure was made with it.
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* find the ladder's tap differences after the supply ramp
save v(xslicer.hi4) v(xslicer.hi2) v(xslicer.hi1) v(xslicer.lo1) v(xslicer.lo2) v(xslicer.lo4)
tran 10n 11u
let tap0 = v(xslicer.lo1) - v(xslicer.hi1)
let tap2 = v(xslicer.hi2) - v(xslicer.lo2)
let tap3 = v(xslicer.hi4) - v(xslicer.lo4)
meas tran tap0_v find tap0 at=11u
meas tran tap2_v find tap2 at=11u
meas tran tap3_v find tap3 at=11u

* ramp up through windows centred on the taps, 10 mV plus 5% wide each side, and back down
* They must hold each comparator's offset (12 mV on the data comparator of one locked sample at
* tt), because a threshold outside its window is found only to the step between windows, and
* the overdrive run then refuses it.
let width0 = 10m + 0.05 * abs(tap0_v)
let width1 = 8m
let width2 = 10m + 0.05 * abs(tap2_v)
let width3 = 10m + 0.05 * abs(tap3_v)
let widths = width0 + width1 + width2 + width3
let ramp_peak = 13u + (29 + 2000 * widths) * 250n
let ramp_end = 13u + (57 + 3000 * widths) * 250n
set peak_time = $&ramp_peak
alterparam centre0 = $&tap0_v
alterparam centre2 = $&tap2_v
alterparam centre3 = $&tap3_v
alterparam window0 = $&width0
alterparam window1 = $&width1
alterparam window2 = $&width2
alterparam window3 = $&width3
alterparam ramp_on = 1
reset
save v(clk) v(outp) v(outn) v(d0) v(d1) v(d2) v(d3) v(vdda) i(vislicer)
tran 1n $&ramp_end 0 20n
wrdata ramp.txt v(clk) v(outp) v(outn) v(d0) v(d1) v(d2) v(d3) v(vdda) i(vislicer)

* locate each rising-ramp switching edge for the overdrive run
* The decision belongs to the last clock edge before q crosses half the supply, and the
* threshold is taken halfway between the inputs at that edge and the one before.
let vin = v(outp) - v(outn)
meas tran supply find v(vdda) at=12u
let half = 0.5 * supply
meas tran switch0 when v(d0)=$&half rise=1 from=13u to=$peak_time
meas tran switch1 when v(d1)=$&half rise=1 from=13u to=$peak_time
meas tran switch2 when v(d2)=$&half rise=1 from=13u to=$peak_time
meas tran switch3 when v(d3)=$&half rise=1 from=13u to=$peak_time
let edge0 = 12u + floor((switch0 - 12u) / 250n) * 250n - 1n
let edge1 = 12u + floor((switch1 - 12u) / 250n) * 250n - 1n
let edge2 = 12u + floor((switch2 - 12u) / 250n) * 250n - 1n
let edge3 = 12u + floor((switch3 - 12u) / 250n) * 250n - 1n
let prior0 = edge0 - 250n
let prior1 = edge1 - 250n
let prior2 = edge2 - 250n
let prior3 = edge3 - 250n
meas tran on0 find vin at=$&edge0
meas tran on1 find vin at=$&edge1
meas tran on2 find vin at=$&edge2
meas tran on3 find vin at=$&edge3
meas tran off0 find vin at=$&prior0
meas tran off1 find vin at=$&prior1
meas tran off2 find vin at=$&prior2
meas tran off3 find vin at=$&prior3
let found0 = 0.5 * (on0 + off0)
let found1 = 0.5 * (on1 + off1)
let found2 = 0.5 * (on2 + off2)
let found3 = 0.5 * (on3 + off3)

* step 1 mV either side of each threshold
alterparam thr0 = $&found0
alterparam thr1 = $&found1
alterparam thr2 = $&found2
alterparam thr3 = $&found3
alterparam ramp_on = 0
alterparam decide_on = 1
reset
save v(clk) v(outp) v(outn) v(d0) v(d1) v(d2) v(d3) v(vdda)
tran 1n 19.2u 0 20n
wrdata decide.txt v(clk) v(outp) v(outn) v(d0) v(d1) v(d2) v(d3) v(vdda)

* hold the outer decisions with their clock stopped, and watch the kick at a steady input
alterparam decide_on = 0
alterparam hold_on = 1
reset
save v(clk) v(outp) v(outn) v(d0) v(d1) v(d2) v(d3) v(vdda) v(outer_en) v(hold)
tran 1n 16.6u 0 20n
wrdata hold.txt v(clk) v(outp) v(outn) v(d0) v(d1) v(d2) v(d3) v(vdda) v(outer_en) v(hold)
.endc
.end
