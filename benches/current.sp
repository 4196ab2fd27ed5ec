majnull current: mean analog supply current with the comparators clocked
.include cells/chain.spice
.include cells/slicer.spice
.include cells/majnull.spice

* 43 dB state at 100 kOhm
.param gain_bit3=1 gain_bit2=0 gain_bit1=1 gain_bit0=1
.param sense_bit1=1 sense_bit0=0 cal_all_bit=0
.include benches/channel_tran.cir
.model majnull_logic d_cosim(simulation="$ROOT/build/cosim/majnull_cosim.so" delay=100p)

* photodiode ambient current
ipd vdda in dc 100n

.control
set num_threads=1

save i(vdda)
tran 2n 20u 0 20n

* average over 40 clock cycles once the bias has settled
meas tran idda_mean avg i(vdda) from=10u to=20u
let idda_ua = -idda_mean*1e6
echo "idda_ua = $&idda_ua"
.endc
.end
