* null the chain output stage by stage, as the calibration does
* Work vectors live in the const plot; each op's plot is read and then destroyed.
* Crossbar controls follow the code: x1 = b2^b1, x2 = b1^b0, x3 = b0.
op
set lastplot = $curplot
setplot const
let logic_high = {$lastplot}.g1
destroy {$lastplot}
foreach stage 0 1 2 3 4 5 6
  let code = 0
  let weight = 4
  repeat 4
    if weight < 1
      let code = code
    else
      let code = code + weight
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
    op
    set lastplot = $curplot
    setplot const
    let output = {$lastplot}.outp - {$lastplot}.outn
    destroy {$lastplot}
    if weight >= 1
      if output > 0
        let code = code - weight
      end
    end
    let weight = weight/2
  end
  echo "code$stage = $&code"
end
let offset_mv = output*1000
echo "balance_mv = $&offset_mv"
