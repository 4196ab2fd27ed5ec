* two-level netlist with known device areas
.subckt leaf a b lunit=2u
xm1 a b a a sg13_lv_nmos w=4u l=0.5u ng=2
xr1 a b a rppd w=1u l={3*lunit}
.ends leaf
.subckt top a b
xleaf1 a b leaf
xleaf2 a b leaf lunit=1u
xc1 a b cap_cmim w=10u l=10u
xp1 a b a a sg13_lv_pmos w=2u l=130n
.ends top
