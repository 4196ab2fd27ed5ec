majnull bandwidth: chain -3 dB bandwidth at 10 kOhm and 43 dB
.include cells/chain.spice
.include cells/slicer.spice
.include benches/channel_ac.cir

.control
set num_threads=1
alterparam sense10k = 1
reset

* calibrate the 43 dB state
.include benches/balance.ctl

* transimpedance from the photodiode current
ac dec 40 10k 100meg
let transimpedance = v(outp) - v(outn)

* keep the response for the datasheet
let transimpedance_db = vdb(transimpedance)
set wr_singlescale
set wr_vecnames
wrdata response.txt transimpedance_db
meas ac zt_db find vdb(transimpedance) at=10k
let corner_db = zt_db - 3
meas ac f3db_hz when vdb(transimpedance)=corner_db
let f3db_mhz = f3db_hz/1e6
echo "f3db_mhz = $&f3db_mhz"
.endc
.end
