* core
.subckt core inp inn outp outn vtail g1 l1 l1b l2 l2b l3 l3b p1 p1b p2 p2b p3 p3b vdda vssa

* LNA, 10 dB
xlna inp inn midp midn vtail l1 l1b l2 l2b l3 l3b vdda vssa lna

* first PGA stage, trim unit 857 Ohm for +/-21 mV
xpga1 midp midn outp outn vtail g1 p1 p1b p2 p2b p3 p3b vdda vssa pga6 lunit=3.05u cside=8.7u
.ends core
