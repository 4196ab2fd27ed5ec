* switch driver
.subckt driver a y yb vdda vssa

* inverting stage, minimum size
xpinv yb a vdda vdda sg13_lv_pmos w=1u l=0.13u
xninv yb a vssa vssa sg13_lv_nmos w=0.5u l=0.13u

* buffered true output
xpbuf y yb vdda vdda sg13_lv_pmos w=1u l=0.13u
xnbuf y yb vssa vssa sg13_lv_nmos w=0.5u l=0.13u
.ends driver
