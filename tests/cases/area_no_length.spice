* area case: an rppd resistor without a length
.subckt top a b
xr a b a rppd w=1u
.ends top
