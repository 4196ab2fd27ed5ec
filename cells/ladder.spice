* slicer reference ladder
.subckt ladder iref vtail hi4 hi3 hi2 hi1 mid lo1 lo2 lo3 lo4 vdda vssa

* IREF input, cascoded
* L = 2 um devices still move about 10% per 0.1 V of drain voltage, so every copy of IREF is
* cascoded to hold its drain at the reference's.
xref base base vssa vssa sg13_lv_nmos w=4u l=2u ng=4
xref_cascode iref iref base vssa sg13_lv_nmos w=4u l=1u ng=4

* string bottom sink, 2 uA
xsink sink base vssa vssa sg13_lv_nmos w=4u l=2u ng=4
xsink_cascode lo4 iref sink vssa sg13_lv_nmos w=4u l=1u ng=4

* top source, a 1:4 pMOS mirror
* The top source has only about 0.12 V across it, so it runs in weak inversion.
xpsink psink base vssa vssa sg13_lv_nmos w=1u l=2u
xpsink_cascode pbias iref psink vssa sg13_lv_nmos w=1u l=1u
xpref pbias pbias vdda vdda sg13_lv_pmos w=4u l=2u
xtop hi4 pbias vdda vdda sg13_lv_pmos w=16u l=2u ng=4

* replica of one pga3 leg
* The string hangs from its middle tap, and IREF enters above and leaves below it, so the
* replica carries only the half-tail current and mid sits at the chain output common mode.
* The diode stands in for the pga3 input device and puts the tail's drain where it is there.
xload vdda trim vssa rppd w=1u l=231.9u
xload_trim trim mid vssa rppd w=1u l=3.6u
xpair mid mid tail vssa sg13_lv_nmos w=4u l=1u
xhalf tail vtail vssa vssa sg13_lv_nmos w=2u l=2u

* string of 12.5 kOhm units, 25 mV each at IREF = 2 uA
xunit1 hi4 hi3 vssa rppd w=1u l=48.1u
xunit2 hi3 hi2 vssa rppd w=1u l=48.1u
xunit3 hi2 hi1 vssa rppd w=1u l=48.1u
xunit4 hi1 mid vssa rppd w=1u l=48.1u
xunit5 mid lo1 vssa rppd w=1u l=48.1u
xunit6 lo1 lo2 vssa rppd w=1u l=48.1u
xunit7 lo2 lo3 vssa rppd w=1u l=48.1u
xunit8 lo3 lo4 vssa rppd w=1u l=48.1u
.ends
