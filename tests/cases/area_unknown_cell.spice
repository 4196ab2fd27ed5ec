* area case: an instance of an undefined subcircuit
.subckt top a b
xmissing a b nothing
.ends top
