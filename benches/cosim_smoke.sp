majnull controller co-simulation smoke test

* Clock and reset
vclk clk_source 0 pulse(0 {vddd} 125n 2n 2n 123n 250n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 2u 0 2.002u {vddd})
rrst rst_source rst 50

* Digital inputs
abridge_in [clk rst] [d_clk d_rst_n] to_digital
.model to_digital adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p)
ahigh high tie_high
.model tie_high d_pullup(load=0)
alow low tie_low
.model tie_low d_pulldown(load=0)

* Controller on the 43 dB state at 1 kOhm
* Inputs run from cal_all down to clk. The outputs start with cal_busy and
* cal_done, which the wrapper keeps apart from dout[31:0].
actrl [low low low high low high high d_centre d_rst_n d_clk]
+ [d_busy d_done d_short d_in d_s100k d_s10k d_s1k d_g5 d_g4 d_g3 d_g2 d_g1 d_g0
+  d_t20 d_t19 d_t18 d_t17 d_t16 d_t15 d_t14 d_t13 d_t12 d_t11 d_t10
+  d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] ctrl
.model ctrl d_cosim(simulation="$ROOT/build/cosim/majnull_cosim.so" delay=100p)

* Outputs as levels of 0 and 1 V
abridge_out [d_busy d_done d_short d_in
+  d_t20 d_t19 d_t18 d_t17 d_t16 d_t15 d_t14 d_t13 d_t12 d_t11 d_t10
+  d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [busy done short in
+  t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] to_level
.model to_level dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=2n t_fall=2n)

* Toy chain with a 50 ns output pole
* The outputs are crossbar controls, so each code is rebuilt bit by bit.
.func xor(a, b) {a + b - 2*a*b}
.func code(x1, x2, x3) {4*xor(x1, xor(x2, x3)) + 2*xor(x2, x3) + x3}
bchain chain_source 0 v = -13m
+ + 16m*(code(v(t2), v(t1), v(t0)) - 3.5)
+ + 8m*(code(v(t5), v(t4), v(t3)) - 3.5)
+ + 4m*(code(v(t8), v(t7), v(t6)) - 3.5)
+ + 2m*(code(v(t11), v(t10), v(t9)) - 3.5)
+ + 1m*(code(v(t14), v(t13), v(t12)) - 3.5)
+ + 0.5m*(code(v(t17), v(t16), v(t15)) - 3.5)
+ + 0.24m*(code(v(t20), v(t19), v(t18)) - 3.5)
rchain chain_source chain 1k
cchain chain 0 50p

* Centre comparator sampled by the clock
acompare [chain] [d_above] sign
.model sign adc_bridge(in_low=0 in_high=0 rise_delay=50p fall_delay=50p)
aflop d_above d_clk null null d_centre null sample
.model sample d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p)

.control
set num_threads=1
save v(busy) v(done) v(short) v(in) v(chain)
+ v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10)
+ v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20)
tran 10n 70u

* Check the reset state
meas tran reset_short_on find v(short) at=1u
meas tran reset_t2 find v(t2) at=1u
meas tran reset_t1 find v(t1) at=1u
meas tran reset_t0 find v(t0) at=1u
let reset_b1 = reset_t1 + reset_t0 - 2*reset_t1*reset_t0
let reset_code0 = 4*(reset_t2 + reset_b1 - 2*reset_t2*reset_b1) + 2*reset_b1 + reset_t0
echo "reset_code0 = $&reset_code0"

meas tran busy_rise when v(busy)=0.5 rise=1
meas tran done_rise when v(done)=0.5 rise=1
let cycles = floor((done_rise - busy_rise) * 4e6 + 0.5)
echo "cycles = $&cycles"

let last = length(time) - 1
let b0 = v(t0)[last]
let b1 = v(t1)[last] + b0 - 2*v(t1)[last]*b0
let b2 = v(t2)[last] + b1 - 2*v(t2)[last]*b1
let code0 = 4*b2 + 2*b1 + b0
let b0 = v(t3)[last]
let b1 = v(t4)[last] + b0 - 2*v(t4)[last]*b0
let b2 = v(t5)[last] + b1 - 2*v(t5)[last]*b1
let code1 = 4*b2 + 2*b1 + b0
let b0 = v(t6)[last]
let b1 = v(t7)[last] + b0 - 2*v(t7)[last]*b0
let b2 = v(t8)[last] + b1 - 2*v(t8)[last]*b1
let code2 = 4*b2 + 2*b1 + b0
let b0 = v(t9)[last]
let b1 = v(t10)[last] + b0 - 2*v(t10)[last]*b0
let b2 = v(t11)[last] + b1 - 2*v(t11)[last]*b1
let code3 = 4*b2 + 2*b1 + b0
let b0 = v(t12)[last]
let b1 = v(t13)[last] + b0 - 2*v(t13)[last]*b0
let b2 = v(t14)[last] + b1 - 2*v(t14)[last]*b1
let code4 = 4*b2 + 2*b1 + b0
let b0 = v(t15)[last]
let b1 = v(t16)[last] + b0 - 2*v(t16)[last]*b0
let b2 = v(t17)[last] + b1 - 2*v(t17)[last]*b1
let code5 = 4*b2 + 2*b1 + b0
let b0 = v(t18)[last]
let b1 = v(t19)[last] + b0 - 2*v(t19)[last]*b0
let b2 = v(t20)[last] + b1 - 2*v(t20)[last]*b1
let code6 = 4*b2 + 2*b1 + b0
echo "code0 = $&code0"
echo "code1 = $&code1"
echo "code2 = $&code2"
echo "code3 = $&code3"
echo "code4 = $&code4"
echo "code5 = $&code5"
echo "code6 = $&code6"

let residual_mv = v(chain)[last] * 1000
echo "residual_mv = $&residual_mv"

* Check the switches after calibration
let short_on = v(short)[last]
let in_on = v(in)[last]
echo "short_on = $&short_on"
echo "in_on = $&in_on"
.endc

.end
