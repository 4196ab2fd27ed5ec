* chain
.subckt chain in outp outn vb vtail c0x1 c0x2 c0x3 c1x1 c1x2 c1x3 c2x1 c2x2 c2x3 c3x1 c3x2 c3x3 c4x1
+ c4x2 c4x3 c5x1 c5x2 c5x3 c6x1 c6x2 c6x3 g1 g2 g3 g4 g5 g6 sel1k sel10k sel100k inon shorton vdda
+ vssa

* switch drivers
xdrive_c0x1 c0x1 c0x1y c0x1b vdda vssa driver
xdrive_c0x2 c0x2 c0x2y c0x2b vdda vssa driver
xdrive_c0x3 c0x3 c0x3y c0x3b vdda vssa driver
xdrive_c1x1 c1x1 c1x1y c1x1b vdda vssa driver
xdrive_c1x2 c1x2 c1x2y c1x2b vdda vssa driver
xdrive_c1x3 c1x3 c1x3y c1x3b vdda vssa driver
xdrive_c2x1 c2x1 c2x1y c2x1b vdda vssa driver
xdrive_c2x2 c2x2 c2x2y c2x2b vdda vssa driver
xdrive_c2x3 c2x3 c2x3y c2x3b vdda vssa driver
xdrive_c3x1 c3x1 c3x1y c3x1b vdda vssa driver
xdrive_c3x2 c3x2 c3x2y c3x2b vdda vssa driver
xdrive_c3x3 c3x3 c3x3y c3x3b vdda vssa driver
xdrive_c4x1 c4x1 c4x1y c4x1b vdda vssa driver
xdrive_c4x2 c4x2 c4x2y c4x2b vdda vssa driver
xdrive_c4x3 c4x3 c4x3y c4x3b vdda vssa driver
xdrive_c5x1 c5x1 c5x1y c5x1b vdda vssa driver
xdrive_c5x2 c5x2 c5x2y c5x2b vdda vssa driver
xdrive_c5x3 c5x3 c5x3y c5x3b vdda vssa driver
xdrive_c6x1 c6x1 c6x1y c6x1b vdda vssa driver
xdrive_c6x2 c6x2 c6x2y c6x2b vdda vssa driver
xdrive_c6x3 c6x3 c6x3y c6x3b vdda vssa driver
xdrive_g1 g1 g1y g1b vdda vssa driver
xdrive_g2 g2 g2y g2b vdda vssa driver
xdrive_g3 g3 g3y g3b vdda vssa driver
xdrive_g4 g4 g4y g4b vdda vssa driver
xdrive_g5 g5 g5y g5b vdda vssa driver
xdrive_g6 g6 g6y g6b vdda vssa driver
xdrive_sel1k sel1k sel1ky sel1kb vdda vssa driver
xdrive_sel10k sel10k sel10ky sel10kb vdda vssa driver
xdrive_sel100k sel100k sel100ky sel100kb vdda vssa driver
xdrive_inon inon inony inonb vdda vssa driver
xdrive_shorton shorton shortony shortonb vdda vssa driver

* sense network
xsense in ref gatep gaten vb sel1kb sel10kb sel100kb inonb shortonb vdda vssa sense

* LNA and PGA1
xcore gatep gaten s1p s1n vtail g1y c0x1y c0x1b c0x2y c0x2b c0x3y c0x3b c1x1y c1x1b c1x2y c1x2b c1x3y c1x3b vdda vssa core

* PGA2 to PGA5, trim units 612, 449, 347 and 286 Ohm
xpga2 s1p s1n s2p s2n vtail g2y c2x1y c2x1b c2x2y c2x2b c2x3y c2x3b vdda vssa pga6 lunit=2.1u
xpga3 s2p s2n s3p s3n vtail g3y c3x1y c3x1b c3x2y c3x2b c3x3y c3x3b vdda vssa pga6 lunit=1.47u
xpga4 s3p s3n s4p s4n vtail g4y c4x1y c4x1b c4x2y c4x2b c4x3y c4x3b vdda vssa pga6 lunit=1.07u
xpga5 s4p s4n s5p s5n vtail g5y c5x1y c5x1b c5x2y c5x2b c5x3y c5x3b vdda vssa pga6 lunit=0.84u

* PGA6, the 3 dB stage
xpga6 s5p s5n outp outn vtail g6y c6x1y c6x1b c6x2y c6x2b c6x3y c6x3b vdda vssa pga3 lunit=0.84u

* estimated wire loads
* The drawn core's own wiring comes with its extraction; these stand for the wires between blocks.
cwire_in in vssa 20f
cwire_ref ref vssa 20f
cwire_gatep gatep vssa 5f
cwire_gaten gaten vssa 5f
cwire_s1p s1p vssa 10f
cwire_s1n s1n vssa 10f
cwire_s2p s2p vssa 10f
cwire_s2n s2n vssa 10f
cwire_s3p s3p vssa 10f
cwire_s3n s3n vssa 10f
cwire_s4p s4p vssa 10f
cwire_s4n s4n vssa 10f
cwire_s5p s5p vssa 10f
cwire_s5n s5n vssa 10f
cwire_outp outp vssa 20f
cwire_outn outn vssa 20f
.ends chain
