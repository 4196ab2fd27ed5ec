* null the chain output stage by stage, as the calibration does
* Work vectors live in the const plot; each op's plot is read and then destroyed.
* Crossbar controls follow the code: x1 = b2^b1, x2 = b1^b0, x3 = b0.
* Every op starts again from nothing and costs about 1.7 s here, so no state is solved twice.
* A stage's first decision, at code 100, reads the state that the stage before it left, and its
* final code was already tried unless that code is 000.
op
set lastplot = $curplot
setplot const
let logic_high = {$lastplot}.g1
let output = {$lastplot}.outp - {$lastplot}.outn
destroy {$lastplot}
foreach stage 0 1 2 3 4 5 6
  * decide the top bit on the state already solved
  let code = 4
  let known = 1
  let kept = output
  if output > 0
    let code = 0
    let known = 0
  end

  * try the two lower bits
  let weight = 2
  repeat 2
    let trial = code + weight
    let b2 = floor(trial/4)
    let b1 = floor((trial - 4*b2)/2)
    let b0 = trial - 4*b2 - 2*b1
    let x1 = (b2 + b1 - 2*b2*b1)*logic_high
    let x2 = (b1 + b0 - 2*b1*b0)*logic_high
    let x3 = b0*logic_high
    alter vc{$stage}x1 dc = $&x1
    alter vc{$stage}x2 dc = $&x2
    alter vc{$stage}x3 dc = $&x3
    op
    set lastplot = $curplot
    setplot const
    let output = {$lastplot}.outp - {$lastplot}.outn
    destroy {$lastplot}
    if output <= 0
      let code = trial
      let known = 1
      let kept = output
    end
    let weight = weight/2
  end

  * set the final code, and solve it only if it was never tried
  let b2 = floor(code/4)
  let b1 = floor((code - 4*b2)/2)
  let b0 = code - 4*b2 - 2*b1
  let x1 = (b2 + b1 - 2*b2*b1)*logic_high
  let x2 = (b1 + b0 - 2*b1*b0)*logic_high
  let x3 = b0*logic_high
  alter vc{$stage}x1 dc = $&x1
  alter vc{$stage}x2 dc = $&x2
  alter vc{$stage}x3 dc = $&x3
  if known
    let output = kept
  else
    op
    set lastplot = $curplot
    setplot const
    let output = {$lastplot}.outp - {$lastplot}.outn
    destroy {$lastplot}
  end
  echo "code$stage = $&code"
end
let offset_mv = output*1000
echo "balance_mv = $&offset_mv"
