majnull model: chain at the 43 dB codes, stage poles and noise at the comparator

* Run the model decks in a folder that holds the corner's header.spice (the .lib, .temp and
* .param lines, with vdd and vddd) and the cells' netlist cells.spice, with ngspice's .spiceinit
* loading the kit's OSDI models:
*   ngspice -b PROJECT/benches/model/chain.sp
* This deck runs first. It writes operating.raw, from which the other decks take the chain's
* common modes, the sink's voltage and the ladder taps.

.include header.spice
.include cells.spice
.include ../../cells/chain.spice
.include ../../cells/slicer.spice
.include supplies.cir
.include codes.cir

* IREF through its source impedance
iref 0 iref dc 2u
riref 0 iref 100meg
ciref iref 0 1p

* photodiode: 0.67 pF to VDDA, 100 nA of ambient and the AC signal
cpd in vdda 0.67p
ipd vdda in dc 100n ac 1

* bias, with the servo loop closed
xbias ibias vtail vb in servo servo vdda vssa bias

xchain in outp outn vb vtail
+ c0x1 c0x2 c0x3 c1x1 c1x2 c1x3 c2x1 c2x2 c2x3 c3x1 c3x2 c3x3 c4x1 c4x2 c4x3
+ c5x1 c5x2 c5x3 c6x1 c6x2 c6x3 g1 g2 g3 g4 g5 g6 sel1k sel10k sel100k inon shorton
+ vdda vssa chain

* slicer as the chain's load, clock held low and enabled
vclk clk 0 0
venable enable 0 {vddd}
xslicer outp outn clk enable enable iref vtail d0 d1 d2 d3 vdda vssa slicer

* trim codes into the switch drivers at VDDD level, every stage at the mid code
vcode0 code0 0 4
vcode1 code1 0 4
vcode2 code2 0 4
vcode3 code3 0 4
vcode4 code4 0 4
vcode5 code5 0 4
vcode6 code6 0 4
xcodes0 code0 c0x1 c0x1b c0x2 c0x2b c0x3 c0x3b code_controls level={vddd}
xcodes1 code1 c1x1 c1x1b c1x2 c1x2b c1x3 c1x3b code_controls level={vddd}
xcodes2 code2 c2x1 c2x1b c2x2 c2x2b c2x3 c2x3b code_controls level={vddd}
xcodes3 code3 c3x1 c3x1b c3x2 c3x2b c3x3 c3x3b code_controls level={vddd}
xcodes4 code4 c4x1 c4x1b c4x2 c4x2b c4x3 c4x3b code_controls level={vddd}
xcodes5 code5 c5x1 c5x1b c5x2 c5x2b c5x3 c5x3b code_controls level={vddd}
xcodes6 code6 c6x1 c6x1b c6x2 c6x2b c6x3 c6x3b code_controls level={vddd}

* gain and sense select at VDDD level, each set by a 0 or 1 V source
* calibration setting: every stage high, 1 kOhm, IN cut off, short on
vgain1 gain1 0 1
vgain2 gain2 0 1
vgain3 gain3 0 1
vgain4 gain4 0 1
vgain5 gain5 0 1
vgain6 gain6 0 1
vinon on 0 0
vshorton short 0 1
bg1 g1 0 v = {vddd} * v(gain1)
bg2 g2 0 v = {vddd} * v(gain2)
bg3 g3 0 v = {vddd} * v(gain3)
bg4 g4 0 v = {vddd} * v(gain4)
bg5 g5 0 v = {vddd} * v(gain5)
bg6 g6 0 v = {vddd} * v(gain6)
binon inon 0 v = {vddd} * v(on)
bshorton shorton 0 v = {vddd} * v(short)
vsel1k sel1k 0 {vddd}
vsel10k sel10k 0 0
vsel100k sel100k 0 0

* Direct Newton iteration never converges on the chain from zero, so go straight to gmin
* stepping, in steps of 100.
.options noopiter gminfactor=100

.control
set num_threads=1
set numdgt=10
set filetype=ascii

* null the 43 dB state stage by stage, as the calibration does
* Every decision is an operating point of its own. A DC sweep over the codes converged point
* to point on another solution and found other codes. Work vectors live in the const plot, and
* each operating point's plot is read and destroyed.
setplot const
foreach stage 0 1 2 3 4 5 6
  let code = 4
  let weight = 4
  repeat 3
    alter vcode$stage dc = $&code
    op
    set lastplot = $curplot
    setplot const
    let output = {$lastplot}.outp - {$lastplot}.outn
    destroy {$lastplot}
    if output > 0
      let code = code - weight
    end
    let weight = weight / 2
    if weight >= 1
      let code = code + weight
    end
  end
  alter vcode$stage dc = $&code
  echo "code$stage = $&code"
end
rusage time

* common modes, the sink's voltage and the ladder taps for the other decks
op
let sink = v(in)
let cm_lna = 0.5 * (v(xchain.gatep) + v(xchain.gaten))
let cm_pga1 = 0.5 * (v(xchain.xcore.midp) + v(xchain.xcore.midn))
let cm_pga2 = 0.5 * (v(xchain.s1p) + v(xchain.s1n))
let cm_pga3 = 0.5 * (v(xchain.s2p) + v(xchain.s2n))
let cm_pga4 = 0.5 * (v(xchain.s3p) + v(xchain.s3n))
let cm_pga5 = 0.5 * (v(xchain.s4p) + v(xchain.s4n))
let cm_pga6 = 0.5 * (v(xchain.s5p) + v(xchain.s5n))
let cm_out = 0.5 * (v(outp) + v(outn))
let mid = v(xslicer.mid)
let lo1 = v(xslicer.lo1)
let hi1 = v(xslicer.hi1)
let lo2 = v(xslicer.lo2)
let hi2 = v(xslicer.hi2)
let lo4 = v(xslicer.lo4)
let hi4 = v(xslicer.hi4)
print sink cm_lna cm_pga1 cm_pga2 cm_pga3 cm_pga4 cm_pga5 cm_pga6 cm_out mid lo1 hi1 lo2 hi2 lo4 hi4
write operating.raw sink cm_lna cm_pga1 cm_pga2 cm_pga3 cm_pga4 cm_pga5 cm_pga6 cm_out mid lo1 hi1 lo2 hi2 lo4 hi4
destroy all

* stage poles at high and low gain, with IN on and the short off so that the LNA sees its input
alter vinon dc = 1
alter vshorton dc = 0
foreach setting high low
  ac dec 20 100k 300meg
  let stage0 = (v(xchain.xcore.midp) - v(xchain.xcore.midn)) / (v(xchain.gatep) - v(xchain.gaten))
  let stage1 = (v(xchain.s1p) - v(xchain.s1n)) / (v(xchain.xcore.midp) - v(xchain.xcore.midn))
  let stage2 = (v(xchain.s2p) - v(xchain.s2n)) / (v(xchain.s1p) - v(xchain.s1n))
  let stage3 = (v(xchain.s3p) - v(xchain.s3n)) / (v(xchain.s2p) - v(xchain.s2n))
  let stage4 = (v(xchain.s4p) - v(xchain.s4n)) / (v(xchain.s3p) - v(xchain.s3n))
  let stage5 = (v(xchain.s5p) - v(xchain.s5n)) / (v(xchain.s4p) - v(xchain.s4n))
  let stage6 = (v(outp) - v(outn)) / (v(xchain.s5p) - v(xchain.s5n))
  foreach stage 0 1 2 3 4 5 6
    meas ac dc_db_$stage find vdb(stage$stage) at=100k
    let corner_db = dc_db_$stage - 3
    meas ac pole_{$setting}_$stage when vdb(stage$stage)=corner_db
  end
  destroy all

  * every stage low for the second pass
  foreach stage 1 2 3 4 5 6
    alter vgain$stage dc = 0
  end
end
rusage time

* output noise in each gain state, back at the calibration setting
* A state turns on as many 6 dB stages from the first as its upper three bits count, and the
* 3 dB stage with its lowest bit.
alter vinon dc = 0
alter vshorton dc = 1
foreach state 0 1 2 3 4 5 6 7 8 9 10 11
  let sixes = floor($state / 2)
  foreach stage 1 2 3 4 5
    let on = sixes >= $stage
    alter vgain$stage dc = $&on
  end
  let odd = $state - 2 * sixes
  alter vgain6 dc = $&odd
  noise v(outp,outn) ipd dec 10 1k 100meg
  let noise_state_$state = onoise_total
  print noise_state_$state
  destroy all
end
rusage time
.endc
.end
