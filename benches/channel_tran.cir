* channel fixture for transient benches

* solver tolerances
* The controller's XSPICE devices make ngspice drop trtol from 7 to 1, and xtrtol sets it back.
* At 50 the calibrate bench read the same codes, cycles and residual as at 20 on both locked
* samples at tt, and at 20 the same as at 7 at slow_cold and fast_hot. reltol is 1e-4 because the
* calibrate bench reads microvolts; benches that read no microvolts set their own. Gear
* integration stays because every figure was made with it.
.options reltol=1e-4 xtrtol=50 method=gear

* truncation floor
* ngspice checks every charge below chgtol against chgtol itself. The comparators' latch nodes
* hold a few fC, so at the default 10 fC it stepped past their 40 ps regeneration at balance
* and Newton diverged. At 1 fC the check follows the latch.
.options chgtol=1e-15

* supplies, ramped over 5 us
vdda vdda 0 pwl(0 0 5u {vdd})
vddd vddd 0 pwl(0 0 5u {vddd})
vssa vssa 0 0

* bench currents through their source impedance
.param iref=2u
ibias 0 ibias dc 2u
ribias 0 ibias 100meg
cibias ibias 0 1p
iref 0 iref dc {iref}
riref 0 iref 100meg
ciref iref 0 1p

* 4 MHz clock, rising at 125 ns and every 250 ns after
* The co-simulated controller applies its reset only on a clock edge or an edge of RST_N, and
* RST_N is low from the start, so the clock must run during reset.
.include benches/clock.cir
xclock clk bench_clock start=125n period=250n level={vddd}

* reset released at 90 % of VDDA
vreset reset 0 pwl(0 0 4.5u 0 4.502u {vddd})
rreset reset rst_n 50

* static pins, from the bench parameters
vgain3 gain3 0 {vddd*gain_bit3}
vgain2 gain2 0 {vddd*gain_bit2}
vgain1 gain1 0 {vddd*gain_bit1}
vgain0 gain0 0 {vddd*gain_bit0}
vsense1 sense1 0 {vddd*sense_bit1}
vsense0 sense0 0 {vddd*sense_bit0}
vcal_all cal_all 0 {vddd*cal_all_bit}

* photodiode capacitance, cathode at VDDA; each bench adds its current
cpd in vdda 0.67p

* the channel
xmajnull in clk rst_n gain3 gain2 gain1 gain0 sense1 sense0 cal_all d3 d2 d1 d0 cal_done
+ ibias iref vdda vssa vddd majnull

* bench timer: microseconds since CAL_DONE rose, as volts on a 1 pF integrator
bsince 0 since i = v(cal_done) > {vddd/2} ? 1u : 0
csince since 0 1p
rsince since 0 1e12
