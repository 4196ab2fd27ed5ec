majnull model: noise of the centre comparator's preamplifier

* Run after chain.sp in the same folder (see there): ngspice -b PROJECT/benches/model/preamp.sp
* The clock is held low, the inputs sit on the chain output's common mode and the references
* on the centre tap, both from the chain's operating.raw.

.include header.spice
.include cells.spice
.include supplies.cir

* bias block with the servo closed, its sink on the chain input's voltage
vsink sink 0 0.7
xbias ibias vtail vb sink servo servo vdda vssa bias

* inputs on the chain output's common mode, references on the centre tap
vinp inp 0 dc 0.6 ac 1
vinn inn 0 0.6
vmid mid 0 0.6
vclk clk 0 0
xcmp inp inn mid mid clk q vtail vdda vssa comparator ldegen=0.5u

.control
set num_threads=1
set numdgt=10

* the chain's operating point
load operating.raw
alter vsink dc = $&sink
alter vinp dc = $&cm_out
alter vinn dc = $&cm_out
alter vmid dc = $&mid
destroy all

* gain at 1 kHz, then the noise at the preamplifier's output
ac lin 1 1k 1k
let preamp_gain = mag(v(xcmp.pre_p) - v(xcmp.pre_n))
print preamp_gain
destroy all
noise v(xcmp.pre_p,xcmp.pre_n) vinp dec 20 1k 10g
let preamp_noise = onoise_total
print preamp_noise
.endc
.end
