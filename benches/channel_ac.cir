* channel fixture for small-signal benches

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* bench currents through their source impedance
.param iref=2u
ibias 0 ibias dc 2u
ribias 0 ibias 100meg
cibias ibias 0 1p
iref 0 iref dc {iref}
riref 0 iref 100meg
ciref iref 0 1p

* photodiode: 0.67 pF to VDDA, 100 nA of ambient plus the AC signal
cpd in vdda 0.67p
ipd vdda in dc 100n ac 1

* bias, with the servo loop closed
xbias ibias vtail vb in servo servo vdda vssa bias

* chain
xchain in outp outn vb vtail
+ c0x1 c0x2 c0x3 c1x1 c1x2 c1x3 c2x1 c2x2 c2x3 c3x1 c3x2 c3x3 c4x1 c4x2 c4x3
+ c5x1 c5x2 c5x3 c6x1 c6x2 c6x3 g1 g2 g3 g4 g5 g6 sel1k sel10k sel100k inon shorton
+ vdda vssa chain

* slicer as the chain's load, clock held low and enabled
vclk clk 0 0
venable enable 0 {vddd}
xslicer outp outn clk enable enable iref vtail d0 d1 d2 d3 vdda vssa slicer

* logic levels into the switch drivers, every trim at code 100
vc0x1 c0x1 0 {vddd}
vc0x2 c0x2 0 0
vc0x3 c0x3 0 0
vc1x1 c1x1 0 {vddd}
vc1x2 c1x2 0 0
vc1x3 c1x3 0 0
vc2x1 c2x1 0 {vddd}
vc2x2 c2x2 0 0
vc2x3 c2x3 0 0
vc3x1 c3x1 0 {vddd}
vc3x2 c3x2 0 0
vc3x3 c3x3 0 0
vc4x1 c4x1 0 {vddd}
vc4x2 c4x2 0 0
vc4x3 c4x3 0 0
vc5x1 c5x1 0 {vddd}
vc5x2 c5x2 0 0
vc5x3 c5x3 0 0
vc6x1 c6x1 0 {vddd}
vc6x2 c6x2 0 0
vc6x3 c6x3 0 0
vg1 g1 0 {vddd}
vg2 g2 0 {vddd}
vg3 g3 0 {vddd}
vg4 g4 0 {vddd}
vg5 g5 0 {vddd}
vg6 g6 0 {vddd}
* sense select, chosen by the bench with alterparam
.param sense1k=0 sense10k=0 sense100k=0
vsel1k sel1k 0 {vddd*sense1k}
vsel10k sel10k 0 {vddd*sense10k}
vsel100k sel100k 0 {vddd*sense100k}
vinon inon 0 {vddd}
vshorton shorton 0 0
