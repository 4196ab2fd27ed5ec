* switch driver
.subckt driver a y yb vdda vssa

* inverting stage
* Both stages are 0.3 um long. Channel runs stopped in the solver just after clock edges, when
* the controller's outputs ramp into minimum-length gates, as they did on the slicer's clock pin.
xpinv yb a vdda vdda sg13_lv_pmos w=2u l=0.3u
xninv yb a vssa vssa sg13_lv_nmos w=1u l=0.3u

* buffered true output
xpbuf y yb vdda vdda sg13_lv_pmos w=2u l=0.3u
xnbuf y yb vssa vssa sg13_lv_nmos w=1u l=0.3u
.ends driver
