majnull receive: 32 Manchester bits at 100 kOhm and 43 dB after power-up calibration
.include cells/chain.spice
.include cells/slicer.spice
.include cells/majnull.spice

* 43 dB state, 100 kOhm after calibration, this state only
.param gain_bit3=1 gain_bit2=0 gain_bit1=1 gain_bit0=1
.param sense_bit1=1 sense_bit0=0 cal_all_bit=0
.include benches/channel_tran.cir
.model majnull_logic d_cosim(simulation="$ROOT/build/cosim/majnull_cosim.so" delay=100p)

* photocurrent: 100 nA of ambient, 14 nA on-level, PRBS7 Manchester at 1 Mbit/s from 2 us after CAL_DONE
.include benches/stimulus/receive.inc

.control
set num_threads=1

save v(clk) v(d2) v(cal_done) v(vddd) v(since) v(in) v(xmajnull.outp) v(xmajnull.outn)
stop when v(since) > 34.5
tran 2n 250u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata receive.txt v(clk) v(d2) v(cal_done) v(vddd) v(in) v(xmajnull.outp) v(xmajnull.outn)
.endc
.end
