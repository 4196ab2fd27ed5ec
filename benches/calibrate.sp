majnull calibrate: residual input offset after calibrating the 43 dB state
.include cells/chain.spice
.include cells/slicer.spice
.include cells/majnull.spice

* 43 dB state, 1 kOhm after calibration, this state only
.param gain_bit3=1 gain_bit2=0 gain_bit1=1 gain_bit0=1
.param sense_bit1=0 sense_bit0=0 cal_all_bit=0
.include benches/channel_tran.cir
.model majnull_logic d_cosim(simulation="$ROOT/build/cosim/majnull_cosim.so" delay=100p)

* photocurrent: ambient and a 1.4 uA signal through calibration, none for 1 us, then a ramp from
* 27.5 to 172.5 nA and back, 3.875 us each way. The signal during calibration is the receive
* on-level scaled to 1 kOhm; it must not reach the LNA while IN is cut off. The ramp sweeps IN
* from -72.5 to +72.5 uV about REF and back, 10 uV a clock cycle. Its decisions fall midway
* between multiples of 10 uV, so a residual near zero lies between two reads and not on one.
bpd vdda in i = v(since) < 1 ? 1.5u : (v(since) < 2 ? 0 : 27.5n + max(0, 3.625 - abs(v(since) - 5.875))*40n)

.control
set num_threads=1

save v(clk) v(xmajnull.cal_busy) v(cal_done) v(d1) v(in) v(xmajnull.xchain.ref) v(vddd) v(since)
+ v(xmajnull.c0x1) v(xmajnull.c0x2) v(xmajnull.c0x3) v(xmajnull.c1x1) v(xmajnull.c1x2)
+ v(xmajnull.c1x3) v(xmajnull.c2x1) v(xmajnull.c2x2) v(xmajnull.c2x3) v(xmajnull.c3x1)
+ v(xmajnull.c3x2) v(xmajnull.c3x3) v(xmajnull.c4x1) v(xmajnull.c4x2) v(xmajnull.c4x3)
+ v(xmajnull.c5x1) v(xmajnull.c5x2) v(xmajnull.c5x3) v(xmajnull.c6x1) v(xmajnull.c6x2)
+ v(xmajnull.c6x3)
+ v(xmajnull.xchain.xcore.midp) v(xmajnull.xchain.xcore.midn) v(xmajnull.xchain.s1p)
+ v(xmajnull.xchain.s1n) v(xmajnull.xchain.s2p) v(xmajnull.xchain.s2n) v(xmajnull.xchain.s3p)
+ v(xmajnull.xchain.s3n) v(xmajnull.xchain.s4p) v(xmajnull.xchain.s4n) v(xmajnull.xchain.s5p)
+ v(xmajnull.xchain.s5n) v(xmajnull.outp) v(xmajnull.outn)
stop when v(since) > 10
tran 2n 100u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata calibrate.txt all
.endc
.end
