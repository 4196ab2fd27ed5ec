* trim code to crossbar controls

* A node at 0 to 7 V sets a code; the controls follow at full rail, as the switch drivers set
* them: x1 = b2^b1, x2 = b1^b0, x3 = b0, with their complements.
.subckt code_controls code x1 x1b x2 x2b x3 x3b level=1.2
bx1 x1 0 v = {level} * pwl(v(code), 0,0, 1,0, 2,1, 3,1, 4,1, 5,1, 6,0, 7,0)
bx2 x2 0 v = {level} * pwl(v(code), 0,0, 1,1, 2,1, 3,0, 4,0, 5,1, 6,1, 7,0)
bx3 x3 0 v = {level} * pwl(v(code), 0,0, 1,1, 2,0, 3,1, 4,0, 5,1, 6,0, 7,1)
bx1b x1b 0 v = {level} - v(x1)
bx2b x2b 0 v = {level} - v(x2)
bx3b x3b 0 v = {level} - v(x3)
.ends
