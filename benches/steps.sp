majnull steps: chain gain at 43 dB, each PGA step and each stage pole
.include cells/chain.spice
.include cells/slicer.spice
.include benches/channel_ac.cir

.control
set num_threads=1
alterparam sense10k = 1
reset

* calibrate the 43 dB state
.include benches/balance.ctl

* gain and poles at 43 dB
ac dec 40 10k 100meg
let vin = v(xchain.gatep) - v(xchain.gaten)
let chain = (v(outp) - v(outn))/vin
meas ac gain43_db find vdb(chain) at=10k
let stage0 = (v(xchain.xcore.midp) - v(xchain.xcore.midn))/vin
let stage1 = (v(xchain.s1p) - v(xchain.s1n))/(v(xchain.xcore.midp) - v(xchain.xcore.midn))
let stage2 = (v(xchain.s2p) - v(xchain.s2n))/(v(xchain.s1p) - v(xchain.s1n))
let stage3 = (v(xchain.s3p) - v(xchain.s3n))/(v(xchain.s2p) - v(xchain.s2n))
let stage4 = (v(xchain.s4p) - v(xchain.s4n))/(v(xchain.s3p) - v(xchain.s3n))
let stage5 = (v(xchain.s5p) - v(xchain.s5n))/(v(xchain.s4p) - v(xchain.s4n))
let stage6 = (v(outp) - v(outn))/(v(xchain.s5p) - v(xchain.s5n))
set stage_plot = $curplot
foreach stage 0 1 2 3 4 5 6
  meas ac stage_db find vdb(stage{$stage}) at=10k
  let corner_db = stage_db - 3
  meas ac pole_hz when vdb(stage{$stage})=corner_db
  let pole = pole_hz/1e6
  echo "stage_db = $&stage_db"
  echo "pole_mhz = $&pole"
end
let gain43 = gain43_db

* each stage switched to its low gain in turn
foreach stage 1 2 3 4 5 6
  alter vg{$stage} dc = 0
  ac lin 1 10k 10k
  let low = db((v(outp) - v(outn))/(v(xchain.gatep) - v(xchain.gaten)))
  let step = {$stage_plot}.gain43 - low
  if $stage = 6
    echo "step3_db = $&step"
  else
    echo "step6_db = $&step"
  end
  alter vg{$stage} dc = $&const.logic_high
end
.endc
.end
