* stage sweep fixture

* bias block with the servo closed, its sink on the chain input's voltage
vsink sink 0 0.7
xbias ibias vtail vb sink servo servo vdda vssa bias

* sweep points: gain setting, input step, LNA code and PGA code (x1 = b2^b1, x2 = b1^b0, x3 = b0)
*   0 to 4    high, -2 +2 -2 -2 -2 mV, LNA 4 4 4 4 4, PGA 4 4 5 6 0
*   5 to 9    low,  -2 +2 -2 -2 -2 mV, LNA 4 4 4 4 4, PGA 4 4 5 6 0
*   10 to 12  high, -2 -2 -2 mV,       LNA 5 6 0,     PGA 4 4 4
* The LNA's bits move with the PGAs at the mid code, so PGA1's steps are not mixed with them.
vindex index 0 0
bhalf half 0 v = pwl(v(index), 0,-2m, 1,2m, 2,-2m, 3,-2m, 4,-2m, 5,-2m, 6,2m, 7,-2m, 8,-2m,
+ 9,-2m, 10,-2m, 11,-2m, 12,-2m)
bgain gain 0 v = {vdd} * pwl(v(index), 0,1, 1,1, 2,1, 3,1, 4,1, 5,0, 6,0, 7,0, 8,0, 9,0, 10,1,
+ 11,1, 12,1)

* trim controls and shunt gates at full rail, as the switch drivers set them
* Each control follows the index itself: with codes decoded by a second B-source, the first
* operating point of 30 cores failed gmin and source stepping.
* LNA trim controls
blna_x1 lna_x1 0 v = {vdd} * pwl(v(index), 0,1, 1,1, 2,1, 3,1, 4,1, 5,1, 6,1, 7,1, 8,1, 9,1, 10,1,
+ 11,0, 12,0)
blna_x1b lna_x1b 0 v = {vdd} * pwl(v(index), 0,0, 1,0, 2,0, 3,0, 4,0, 5,0, 6,0, 7,0, 8,0, 9,0,
+ 10,0, 11,1, 12,1)
blna_x2 lna_x2 0 v = {vdd} * pwl(v(index), 0,0, 1,0, 2,0, 3,0, 4,0, 5,0, 6,0, 7,0, 8,0, 9,0, 10,1,
+ 11,1, 12,0)
blna_x2b lna_x2b 0 v = {vdd} * pwl(v(index), 0,1, 1,1, 2,1, 3,1, 4,1, 5,1, 6,1, 7,1, 8,1, 9,1,
+ 10,0, 11,0, 12,1)
blna_x3 lna_x3 0 v = {vdd} * pwl(v(index), 0,0, 1,0, 2,0, 3,0, 4,0, 5,0, 6,0, 7,0, 8,0, 9,0, 10,1,
+ 11,0, 12,0)
blna_x3b lna_x3b 0 v = {vdd} * pwl(v(index), 0,1, 1,1, 2,1, 3,1, 4,1, 5,1, 6,1, 7,1, 8,1, 9,1,
+ 10,0, 11,1, 12,1)

* PGA trim controls
bpga_x1 pga_x1 0 v = {vdd} * pwl(v(index), 0,1, 1,1, 2,1, 3,0, 4,0, 5,1, 6,1, 7,1, 8,0, 9,0, 10,1,
+ 11,1, 12,1)
bpga_x1b pga_x1b 0 v = {vdd} * pwl(v(index), 0,0, 1,0, 2,0, 3,1, 4,1, 5,0, 6,0, 7,0, 8,1, 9,1,
+ 10,0, 11,0, 12,0)
bpga_x2 pga_x2 0 v = {vdd} * pwl(v(index), 0,0, 1,0, 2,1, 3,1, 4,0, 5,0, 6,0, 7,1, 8,1, 9,0, 10,0,
+ 11,0, 12,0)
bpga_x2b pga_x2b 0 v = {vdd} * pwl(v(index), 0,1, 1,1, 2,0, 3,0, 4,1, 5,1, 6,1, 7,0, 8,0, 9,1,
+ 10,1, 11,1, 12,1)
bpga_x3 pga_x3 0 v = {vdd} * pwl(v(index), 0,0, 1,0, 2,1, 3,0, 4,0, 5,0, 6,0, 7,1, 8,0, 9,0, 10,0,
+ 11,0, 12,0)
bpga_x3b pga_x3b 0 v = {vdd} * pwl(v(index), 0,1, 1,1, 2,0, 3,1, 4,1, 5,1, 6,1, 7,0, 8,1, 9,1,
+ 10,1, 11,1, 12,1)

* KLU and a 1 TOhm shunt on every node: with Sparse and no shunt the first operating point of
* 30 cores took from 30 s to over 5 minutes. The shunt draws about 1 pA.
.options reltol=1e-4 klu rshunt=1e12
