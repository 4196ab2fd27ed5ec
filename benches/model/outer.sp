majnull model: 60 of each later PGA stage at their chain common modes

* Run after chain.sp in the same folder (see there): ngspice -b PROJECT/benches/model/outer.sp
* The sink's voltage and each stage input's common mode come from the chain's operating.raw.
* The outputs of every sweep point go to one table a stage, outer_pga2.txt to outer_pga6.txt.

.include header.spice
.include cells.spice
.include supplies.cir
.include sweep.cir

* stage inputs at the chain's common modes, moved by the sweep's half step either way
vcm_pga2 cm_pga2 0 0.6
bp_pga2 in_pga2p cm_pga2 v = v(half)
bn_pga2 cm_pga2 in_pga2n v = v(half)
vcm_pga3 cm_pga3 0 0.6
bp_pga3 in_pga3p cm_pga3 v = v(half)
bn_pga3 cm_pga3 in_pga3n v = v(half)
vcm_pga4 cm_pga4 0 0.6
bp_pga4 in_pga4p cm_pga4 v = v(half)
bn_pga4 cm_pga4 in_pga4n v = v(half)
vcm_pga5 cm_pga5 0 0.6
bp_pga5 in_pga5p cm_pga5 v = v(half)
bn_pga5 cm_pga5 in_pga5n v = v(half)
vcm_pga6 cm_pga6 0 0.6
bp_pga6 in_pga6p cm_pga6 v = v(half)
bn_pga6 cm_pga6 in_pga6n v = v(half)

* ten of each stage, with the trim unit length that it has in the chain
* Every stage is its own instance, so each draws its own mismatch.
.subckt outer_group in2p in2n in3p in3n in4p in4n in5p in5n in6p in6n vtail g
+ x1 x1b x2 x2b x3 x3b vdda vssa

* PGA2, pga6 with 2.1u trim units
xpga2_1 in2p in2n pga2_1p pga2_1n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=2.1u
xpga2_2 in2p in2n pga2_2p pga2_2n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=2.1u
xpga2_3 in2p in2n pga2_3p pga2_3n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=2.1u
xpga2_4 in2p in2n pga2_4p pga2_4n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=2.1u
xpga2_5 in2p in2n pga2_5p pga2_5n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=2.1u
xpga2_6 in2p in2n pga2_6p pga2_6n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=2.1u
xpga2_7 in2p in2n pga2_7p pga2_7n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=2.1u
xpga2_8 in2p in2n pga2_8p pga2_8n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=2.1u
xpga2_9 in2p in2n pga2_9p pga2_9n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=2.1u
xpga2_10 in2p in2n pga2_10p pga2_10n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=2.1u

* PGA3, pga6 with 1.47u trim units
xpga3_1 in3p in3n pga3_1p pga3_1n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=1.47u
xpga3_2 in3p in3n pga3_2p pga3_2n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=1.47u
xpga3_3 in3p in3n pga3_3p pga3_3n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=1.47u
xpga3_4 in3p in3n pga3_4p pga3_4n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=1.47u
xpga3_5 in3p in3n pga3_5p pga3_5n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=1.47u
xpga3_6 in3p in3n pga3_6p pga3_6n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=1.47u
xpga3_7 in3p in3n pga3_7p pga3_7n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=1.47u
xpga3_8 in3p in3n pga3_8p pga3_8n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=1.47u
xpga3_9 in3p in3n pga3_9p pga3_9n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=1.47u
xpga3_10 in3p in3n pga3_10p pga3_10n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=1.47u

* PGA4, pga6 with 1.07u trim units
xpga4_1 in4p in4n pga4_1p pga4_1n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=1.07u
xpga4_2 in4p in4n pga4_2p pga4_2n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=1.07u
xpga4_3 in4p in4n pga4_3p pga4_3n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=1.07u
xpga4_4 in4p in4n pga4_4p pga4_4n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=1.07u
xpga4_5 in4p in4n pga4_5p pga4_5n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=1.07u
xpga4_6 in4p in4n pga4_6p pga4_6n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=1.07u
xpga4_7 in4p in4n pga4_7p pga4_7n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=1.07u
xpga4_8 in4p in4n pga4_8p pga4_8n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=1.07u
xpga4_9 in4p in4n pga4_9p pga4_9n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=1.07u
xpga4_10 in4p in4n pga4_10p pga4_10n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=1.07u

* PGA5, pga6 with 0.84u trim units
xpga5_1 in5p in5n pga5_1p pga5_1n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=0.84u
xpga5_2 in5p in5n pga5_2p pga5_2n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=0.84u
xpga5_3 in5p in5n pga5_3p pga5_3n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=0.84u
xpga5_4 in5p in5n pga5_4p pga5_4n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=0.84u
xpga5_5 in5p in5n pga5_5p pga5_5n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=0.84u
xpga5_6 in5p in5n pga5_6p pga5_6n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=0.84u
xpga5_7 in5p in5n pga5_7p pga5_7n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=0.84u
xpga5_8 in5p in5n pga5_8p pga5_8n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=0.84u
xpga5_9 in5p in5n pga5_9p pga5_9n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=0.84u
xpga5_10 in5p in5n pga5_10p pga5_10n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga6 lunit=0.84u

* PGA6, pga3 with 0.84u trim units
xpga6_1 in6p in6n pga6_1p pga6_1n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga3 lunit=0.84u
xpga6_2 in6p in6n pga6_2p pga6_2n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga3 lunit=0.84u
xpga6_3 in6p in6n pga6_3p pga6_3n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga3 lunit=0.84u
xpga6_4 in6p in6n pga6_4p pga6_4n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga3 lunit=0.84u
xpga6_5 in6p in6n pga6_5p pga6_5n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga3 lunit=0.84u
xpga6_6 in6p in6n pga6_6p pga6_6n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga3 lunit=0.84u
xpga6_7 in6p in6n pga6_7p pga6_7n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga3 lunit=0.84u
xpga6_8 in6p in6n pga6_8p pga6_8n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga3 lunit=0.84u
xpga6_9 in6p in6n pga6_9p pga6_9n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga3 lunit=0.84u
xpga6_10 in6p in6n pga6_10p pga6_10n vtail g x1 x1b x2 x2b x3 x3b vdda vssa pga3 lunit=0.84u
.ends

* six groups, 60 of each stage
xgroup1 in_pga2p in_pga2n in_pga3p in_pga3n in_pga4p in_pga4n in_pga5p in_pga5n in_pga6p in_pga6n vtail gain
+ pga_x1 pga_x1b pga_x2 pga_x2b pga_x3 pga_x3b vdda vssa outer_group
xgroup2 in_pga2p in_pga2n in_pga3p in_pga3n in_pga4p in_pga4n in_pga5p in_pga5n in_pga6p in_pga6n vtail gain
+ pga_x1 pga_x1b pga_x2 pga_x2b pga_x3 pga_x3b vdda vssa outer_group
xgroup3 in_pga2p in_pga2n in_pga3p in_pga3n in_pga4p in_pga4n in_pga5p in_pga5n in_pga6p in_pga6n vtail gain
+ pga_x1 pga_x1b pga_x2 pga_x2b pga_x3 pga_x3b vdda vssa outer_group
xgroup4 in_pga2p in_pga2n in_pga3p in_pga3n in_pga4p in_pga4n in_pga5p in_pga5n in_pga6p in_pga6n vtail gain
+ pga_x1 pga_x1b pga_x2 pga_x2b pga_x3 pga_x3b vdda vssa outer_group
xgroup5 in_pga2p in_pga2n in_pga3p in_pga3n in_pga4p in_pga4n in_pga5p in_pga5n in_pga6p in_pga6n vtail gain
+ pga_x1 pga_x1b pga_x2 pga_x2b pga_x3 pga_x3b vdda vssa outer_group
xgroup6 in_pga2p in_pga2n in_pga3p in_pga3n in_pga4p in_pga4n in_pga5p in_pga5n in_pga6p in_pga6n vtail gain
+ pga_x1 pga_x1b pga_x2 pga_x2b pga_x3 pga_x3b vdda vssa outer_group

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* the chain's operating point
load operating.raw
alter vsink dc = $&sink
alter vcm_pga2 dc = $&cm_pga2
alter vcm_pga3 dc = $&cm_pga3
alter vcm_pga4 dc = $&cm_pga4
alter vcm_pga5 dc = $&cm_pga5
alter vcm_pga6 dc = $&cm_pga6
destroy all

* one table a stage, since a word list holds only so many names; only these are saved
foreach stage pga2 pga3 pga4 pga5 pga6
  set saved = ( in_{$stage}p in_{$stage}n )
  foreach group 1 2 3 4 5 6
    foreach unit 1 2 3 4 5 6 7 8 9 10
      set positive = xgroup{$group}.{$stage}_{$unit}p
      set negative = xgroup{$group}.{$stage}_{$unit}n
      set saved = ( $saved $positive $negative )
    end
  end
  save $saved
  set saved_{$stage} = ( $saved )
end

dc vindex 0 12 1
wrdata outer_pga2.txt $saved_pga2
wrdata outer_pga3.txt $saved_pga3
wrdata outer_pga4.txt $saved_pga4
wrdata outer_pga5.txt $saved_pga5
wrdata outer_pga6.txt $saved_pga6
rusage time
.endc
.end
