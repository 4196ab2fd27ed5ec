VB follower step response

vsupply vdda 0 {vdd}

* bench bias current
iibias 0 ibias dc 2u
ribias ibias 0 100meg
cibias ibias 0 1p

xbias ibias vtail vb in servo servo vdda 0 bias

* photodiode: ambient, a steady photocurrent set by the loop below, and a 100 nA step at 10 us
.param light=0
cpd in vdda 0.67p
ipd vdda in pwl(0 {100n+light} 10u {100n+light} 10.001u {200n+light})

* sense network at 1 kOhm in the calibration state: IN cut off from the LNA, short on
xsense in ref gatep gaten vb sel1kb sel10kb sel100kb inonb shortonb vdda 0 sense
xdrive1k sel1k sel1ky sel1kb vdda 0 driver
xdrive10k sel10k sel10ky sel10kb vdda 0 driver
xdrive100k sel100k sel100ky sel100kb vdda 0 driver
xdriveinon inon inony inonb vdda 0 driver
xdriveshort shorton shortony shortonb vdda 0 driver
vsel1k sel1k 0 {vdd}
vsel10k sel10k 0 0
vsel100k sel100k 0 0
vinon inon 0 0
vshorton shorton 0 {vdd}

* LNA gate load, estimated from its 18 um by 1 um pair
cgatep gatep 0 0.2p
cgaten gaten 0 0.2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* resolve a step of about 0.3 mV on a 0.7 V node
option method=gear reltol=1e-6 abstol=1e-14 vntol=1e-9

* step with no photocurrent, then with the calibrate bench's 1.5 uA
let case = 0
foreach light 0 1.4u
  alterparam light = $light
  reset
  tran 2n 30u 0 5n
  wrdata step{$&case}.txt v(vb)
  let case = case + 1
end
.endc
.end
