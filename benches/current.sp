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

* average from 1 to 4 us after CAL_DONE has enabled all four comparators
save i(vdda) v(since)
stop when v(since) > 4.2
tran 2n 100u 0 20n

meas tran from_time when v(since)=1 rise=1
meas tran to_time when v(since)=4 rise=1
meas tran idda_mean avg i(vdda) from=$&from_time to=$&to_time
let idda_ua = -idda_mean*1e6
echo "idda_ua = $&idda_ua"
.endc
.end
