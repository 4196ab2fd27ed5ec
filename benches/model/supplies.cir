* model bench supplies

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* IBIAS through its source impedance
ibias 0 ibias dc 2u
ribias 0 ibias 100meg
cibias ibias 0 1p
