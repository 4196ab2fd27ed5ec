majnull receive_noisy: 64 PRBS7 bits with 1.8 nA rms of input noise
.include cells/chain.spice
.include cells/slicer.spice
.include cells/majnull.spice

* 43 dB state, 100 kOhm after calibration, this state only
.param gain_bit3=1 gain_bit2=0 gain_bit1=1 gain_bit0=1
.param sense_bit1=1 sense_bit0=0 cal_all_bit=0
.include benches/channel_tran.cir
.model majnull_logic d_cosim(simulation="$ROOT/build/cosim/majnull_cosim.so" delay=100p)

* photocurrent: 100 nA of ambient, 14 nA on-level, PRBS7 Manchester at 1 Mbit/s from 2 us after CAL_DONE
.include benches/stimulus/receive_noisy.inc

* input noise over the record only
* Gaussian steps held for 125 ns, in nA as volts. 1.89 nA puts 1.8 nA rms between 0 and 10 MHz,
* the rest lies above the chain's band. Each step falls 1 ns into a clock edge, where the solver
* already takes short steps. Steps on the edges' corners stopped the solver at 250 ns, where two
* breakpoints met. trrandom repeats with the run's seed.
vnoise noise 0 dc 0 trrandom(2 125n 1n 1.89 0)
bnoise vdda in i = v(since) > 2 && v(since) < 66 ? v(noise)*1n : 0

.control
set num_threads=1

save v(clk) v(d2) v(cal_done) v(vddd) v(since) v(in) v(xmajnull.outp) v(xmajnull.outn)
stop when v(since) > 66.5
tran 2n 250u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata receive_noisy.txt v(clk) v(d2) v(cal_done) v(vddd) v(in) v(xmajnull.outp) v(xmajnull.outn)
.endc
.end
