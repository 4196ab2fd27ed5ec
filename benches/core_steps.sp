majnull core_steps: gain step of the core's 6 dB stage
.include cells/driver.spice
.include cells/sense.spice
.include cells/bias.spice
.include cells/trim.spice
.include cells/pga6.spice

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* bias current through its source impedance
ibias 0 ibias dc 2u
ribias 0 ibias 100meg
cibias ibias 0 1p

* photodiode: 0.67 pF to VDDA, 100 nA of ambient plus the AC signal
cpd in vdda 0.67p
ipd vdda in dc 100n ac 1

* bias, with the servo loop closed
xbias ibias vtail vb in servo servo vdda vssa bias

* sense network at 10 kOhm, input on, short open
xdrive_sel1k sel1k sel1ky sel1kb vdda vssa driver
xdrive_sel10k sel10k sel10ky sel10kb vdda vssa driver
xdrive_sel100k sel100k sel100ky sel100kb vdda vssa driver
xdrive_inon inon inony inonb vdda vssa driver
xdrive_shorton shorton shortony shortonb vdda vssa driver
xsense in ref gatep gaten vb sel1kb sel10kb sel100kb inonb shortonb vdda vssa sense
vsel1k sel1k 0 0
vsel10k sel10k 0 {vddd}
vsel100k sel100k 0 0
vinon inon 0 {vddd}
vshorton shorton 0 0

* core, its trims and gain bit through the switch drivers
xdrive_c0x1 c0x1 c0x1y c0x1b vdda vssa driver
xdrive_c0x2 c0x2 c0x2y c0x2b vdda vssa driver
xdrive_c0x3 c0x3 c0x3y c0x3b vdda vssa driver
xdrive_c1x1 c1x1 c1x1y c1x1b vdda vssa driver
xdrive_c1x2 c1x2 c1x2y c1x2b vdda vssa driver
xdrive_c1x3 c1x3 c1x3y c1x3b vdda vssa driver
xdrive_g1 g1 g1y g1b vdda vssa driver
xcore gatep gaten s1p s1n vtail g1y c0x1y c0x1b c0x2y c0x2b c0x3y c0x3b c1x1y c1x1b c1x2y c1x2b
+ c1x3y c1x3b vdda vssa core

* next 6 dB stage as the load, trim at code 100 and high gain
xdrive_c2x1 c2x1 c2x1y c2x1b vdda vssa driver
xdrive_c2x2 c2x2 c2x2y c2x2b vdda vssa driver
xdrive_c2x3 c2x3 c2x3y c2x3b vdda vssa driver
xdrive_g2 g2 g2y g2b vdda vssa driver
xpga2 s1p s1n s2p s2n vtail g2y c2x1y c2x1b c2x2y c2x2b c2x3y c2x3b vdda vssa pga6 lunit=2.1u
vc2x1 c2x1 0 {vddd}
vc2x2 c2x2 0 0
vc2x3 c2x3 0 0
vg2 g2 0 {vddd}

* estimated wire loads outside the core
cwire_gatep gatep vssa 5f
cwire_gaten gaten vssa 5f
cwire_s1p s1p vssa 10f
cwire_s1n s1n vssa 10f

* trim codes start at 100, gain bit high
vc0x1 c0x1 0 {vddd}
vc0x2 c0x2 0 0
vc0x3 c0x3 0 0
vc1x1 c1x1 0 {vddd}
vc1x2 c1x2 0 0
vc1x3 c1x3 0 0
vg1 g1 0 {vddd}

.control
set num_threads=1

* null the core's output, LNA first, as the calibration does
* Crossbar controls follow the code: x1 = b2^b1, x2 = b1^b0, x3 = b0.
op
set lastplot = $curplot
setplot const
let logic_high = {$lastplot}.g1
destroy {$lastplot}
foreach stage 0 1
  let code = 0
  let weight = 4
  repeat 3
    let code = code + weight
    let b2 = floor(code/4)
    let b1 = floor((code - 4*b2)/2)
    let b0 = code - 4*b2 - 2*b1
    let x1 = (b2 + b1 - 2*b2*b1)*logic_high
    let x2 = (b1 + b0 - 2*b1*b0)*logic_high
    let x3 = b0*logic_high
    alter vc{$stage}x1 dc = $&x1
    alter vc{$stage}x2 dc = $&x2
    alter vc{$stage}x3 dc = $&x3
    op
    set lastplot = $curplot
    setplot const
    let output = {$lastplot}.s1p - {$lastplot}.s1n
    destroy {$lastplot}
    if output > 0
      let code = code - weight
    end
    let weight = weight/2
  end
  let b2 = floor(code/4)
  let b1 = floor((code - 4*b2)/2)
  let b0 = code - 4*b2 - 2*b1
  let x1 = (b2 + b1 - 2*b2*b1)*logic_high
  let x2 = (b1 + b0 - 2*b1*b0)*logic_high
  let x3 = b0*logic_high
  alter vc{$stage}x1 dc = $&x1
  alter vc{$stage}x2 dc = $&x2
  alter vc{$stage}x3 dc = $&x3
  echo "code$stage = $&code"
end
op
let offset_mv = (v(s1p) - v(s1n))*1000
echo "core_balance_mv = $&offset_mv"

* high gain
ac lin 1 10k 10k
let high = db((v(s1p) - v(s1n))/(v(gatep) - v(gaten)))
set high_plot = $curplot
echo "core_gain_db = $&high"

* load shunt on
alter vg1 dc = 0
ac lin 1 10k 10k
let low = db((v(s1p) - v(s1n))/(v(gatep) - v(gaten)))
let step = {$high_plot}.high - low
echo "step6_db = $&step"
.endc
.end
