majnull model: offsets of the slicer's four comparators, 60 centre ones and 20 of each other

* Run after chain.sp in the same folder (see there): ngspice -b PROJECT/benches/model/comparator.sp
* Each comparator sits in a bench loop that homes its input on its threshold. The loop holds
* the input, relative to the comparator's nominal threshold, on a 1 pF capacitor. After every
* decision a current pulse moves it by the present step against the decision, and the step
* halves each cycle, so the input ends within the last step of the switching point. The loop
* records go to comparator.txt.

.include header.spice
.include cells.spice
.include supplies.cir
.include ../clock.cir

* loop timing: six decisions, the first at 250 ns, and the run ends 240 ns after the last
.param start=250n period=250n

* first step of each comparator's loop, wide enough for its spread
.param first0=32m first1=16m first2=64m first3=128m

* window area: a raised cosine to the 16th power covers C(32,16)/4^16 of its period
.param area={0.139949934 * period}

* bias block with the servo closed, its sink on the chain input's voltage
vsink sink 0 0.7
xbias ibias vtail vb sink servo servo vdda vssa bias

* ladder taps and the chain output's common mode, from the chain's operating point
vcm cm 0 0.6
vmid mid 0 0.6
vlo1 lo1 0 0.575
vhi1 hi1 0 0.625
vlo2 lo2 0 0.55
vhi2 hi2 0 0.65
vlo4 lo4 0 0.5
vhi4 hi4 0 0.7

* 4 MHz clock at VDDD level from 50 Ohm
xclock clk bench_clock start={start} period={period} level={vddd}

* update window, 175 ns after each rising clock edge
* The window and the steps are smooth or change only while the window is closed, so they set
* no breakpoints, which would cost the solver a restart each.
bwindow window 0 v = time > {start} ? pow(0.5 + 0.5 * cos(6.283185307 * (time - {start} - 175n)
+ / {period}), 16) : 0

* loop steps, halved at each rising clock edge
bstep0 step0 0 v = {first0} * pow(0.5, floor((time - {start}) / {period}))
bstep1 step1 0 v = {first1} * pow(0.5, floor((time - {start}) / {period}))
bstep2 step2 0 v = {first2} * pow(0.5, floor((time - {start}) / {period}))
bstep3 step3 0 v = {first3} * pow(0.5, floor((time - {start}) / {period}))

* one comparator in its loop
* Its references sit on the ladder taps through the tap's impedance: the replica holds the
* centre tap at about 6 kOhm, and each 12.5 kOhm unit of the string adds its own.
.subckt homing tapp tapn cm clk step window vtail vdda vssa ldegen=0.5u rtap=12k ctap=40f
cdiff diff 0 1p
rdiff diff 0 1e12
bloop 0 diff i = -1p * v(step) * (2 * v(q) / {vdd} - 1) * v(window) / {area}
bsourcep sourcep 0 v = v(cm) + 0.5 * (v(tapp) - v(tapn) + v(diff))
bsourcen sourcen 0 v = v(cm) - 0.5 * (v(tapp) - v(tapn) + v(diff))
rsourcep sourcep inp 60k
rsourcen sourcen inn 60k
cinp inp 0 0.1p
cinn inn 0 0.1p
rrefp tapp refp {rtap}
crefp refp 0 {ctap}
rrefn tapn refn {rtap}
crefn refn 0 {ctap}
xcmp inp inn refp refn clk q vtail vdda vssa comparator ldegen={ldegen}
.ends

* ten comparators of one kind
* Every comparator is its own instance, so each draws its own mismatch.
.subckt homing_group tapp tapn cm clk step window vtail vdda vssa ldegen=0.5u rtap=12k ctap=40f
xloop1 tapp tapn cm clk step window vtail vdda vssa homing ldegen={ldegen} rtap={rtap}
+ ctap={ctap}
xloop2 tapp tapn cm clk step window vtail vdda vssa homing ldegen={ldegen} rtap={rtap}
+ ctap={ctap}
xloop3 tapp tapn cm clk step window vtail vdda vssa homing ldegen={ldegen} rtap={rtap}
+ ctap={ctap}
xloop4 tapp tapn cm clk step window vtail vdda vssa homing ldegen={ldegen} rtap={rtap}
+ ctap={ctap}
xloop5 tapp tapn cm clk step window vtail vdda vssa homing ldegen={ldegen} rtap={rtap}
+ ctap={ctap}
xloop6 tapp tapn cm clk step window vtail vdda vssa homing ldegen={ldegen} rtap={rtap}
+ ctap={ctap}
xloop7 tapp tapn cm clk step window vtail vdda vssa homing ldegen={ldegen} rtap={rtap}
+ ctap={ctap}
xloop8 tapp tapn cm clk step window vtail vdda vssa homing ldegen={ldegen} rtap={rtap}
+ ctap={ctap}
xloop9 tapp tapn cm clk step window vtail vdda vssa homing ldegen={ldegen} rtap={rtap}
+ ctap={ctap}
xloop10 tapp tapn cm clk step window vtail vdda vssa homing ldegen={ldegen} rtap={rtap}
+ ctap={ctap}
.ends

* The outer comparators' spreads are printed only, so each has 20 instances to save run time.

* comparator 0: -VT/2, references on lo1 and hi1, one unit from the centre
xcmp0_1 lo1 hi1 cm clk step0 window vtail vdda vssa homing_group ldegen=60u rtap=18.5k ctap=44f
xcmp0_2 lo1 hi1 cm clk step0 window vtail vdda vssa homing_group ldegen=60u rtap=18.5k ctap=44f

* comparator 1: centre, both references on mid
xcmp1_1 mid mid cm clk step1 window vtail vdda vssa homing_group ldegen=0.5u rtap=12k ctap=40f
xcmp1_2 mid mid cm clk step1 window vtail vdda vssa homing_group ldegen=0.5u rtap=12k ctap=40f
xcmp1_3 mid mid cm clk step1 window vtail vdda vssa homing_group ldegen=0.5u rtap=12k ctap=40f
xcmp1_4 mid mid cm clk step1 window vtail vdda vssa homing_group ldegen=0.5u rtap=12k ctap=40f
xcmp1_5 mid mid cm clk step1 window vtail vdda vssa homing_group ldegen=0.5u rtap=12k ctap=40f
xcmp1_6 mid mid cm clk step1 window vtail vdda vssa homing_group ldegen=0.5u rtap=12k ctap=40f

* comparator 2: +VT, references on hi2 and lo2, two units from the centre
xcmp2_1 hi2 lo2 cm clk step2 window vtail vdda vssa homing_group ldegen=240u rtap=31k ctap=44f
xcmp2_2 hi2 lo2 cm clk step2 window vtail vdda vssa homing_group ldegen=240u rtap=31k ctap=44f

* comparator 3: +2VT, references on hi4 and lo4, four units from the centre
xcmp3_1 hi4 lo4 cm clk step3 window vtail vdda vssa homing_group ldegen=480u rtap=56k ctap=44f
xcmp3_2 hi4 lo4 cm clk step3 window vtail vdda vssa homing_group ldegen=480u rtap=56k ctap=44f

* The 1 TOhm node shunt is the slicer bench's, against solver stops at the clock edges.
.options method=gear reltol=1e-4 rshunt=1e12 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* the chain's operating point
load operating.raw
alter vsink dc = $&sink
alter vcm dc = $&cm_out
alter vmid dc = $&mid
alter vlo1 dc = $&lo1
alter vhi1 dc = $&hi1
alter vlo2 dc = $&lo2
alter vhi2 dc = $&hi2
alter vlo4 dc = $&lo4
alter vhi4 dc = $&hi4
destroy all

* loop records: six groups of centre comparators, two of each other
set saved = ( )
foreach group 1 2 3 4 5 6
  foreach unit 1 2 3 4 5 6 7 8 9 10
    set record = xcmp1_{$group}.xloop{$unit}.diff
    set saved = ( $saved $record )
  end
end
foreach kind 0 2 3
  foreach group 1 2
    foreach unit 1 2 3 4 5 6 7 8 9 10
      set record = xcmp{$kind}_{$group}.xloop{$unit}.diff
      set saved = ( $saved $record )
    end
  end
end
save $saved

tran 1n 1.74u 0 10n
wrdata comparator.txt $saved
rusage all
.endc
.end
