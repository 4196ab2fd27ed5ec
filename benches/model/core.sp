majnull model: 60 LNAs and first 6 dB stages at their chain common modes

* Run after chain.sp in the same folder (see there): ngspice -b PROJECT/benches/model/core.sp
* The sink's voltage and the LNA input's common mode come from the chain's operating.raw. The
* outputs of every sweep point go to core.txt.

.include header.spice
.include cells.spice
.include supplies.cir
.include sweep.cir

* LNA input at the chain's common mode, moved by the sweep's half step either way
vcm_lna cm_lna 0 0.6
bp_lna in_lnap cm_lna v = v(half)
bn_lna cm_lna in_lnan v = v(half)

* ten cores on one input
* Every core is its own instance, so each draws its own mismatch.
.subckt core_group inp inn vtail g l1 l1b l2 l2b l3 l3b p1 p1b p2 p2b p3 p3b vdda vssa
xcore1 inp inn pga1_1p pga1_1n vtail g l1 l1b l2 l2b l3 l3b p1 p1b p2 p2b p3 p3b vdda vssa core
xcore2 inp inn pga1_2p pga1_2n vtail g l1 l1b l2 l2b l3 l3b p1 p1b p2 p2b p3 p3b vdda vssa core
xcore3 inp inn pga1_3p pga1_3n vtail g l1 l1b l2 l2b l3 l3b p1 p1b p2 p2b p3 p3b vdda vssa core
xcore4 inp inn pga1_4p pga1_4n vtail g l1 l1b l2 l2b l3 l3b p1 p1b p2 p2b p3 p3b vdda vssa core
xcore5 inp inn pga1_5p pga1_5n vtail g l1 l1b l2 l2b l3 l3b p1 p1b p2 p2b p3 p3b vdda vssa core
xcore6 inp inn pga1_6p pga1_6n vtail g l1 l1b l2 l2b l3 l3b p1 p1b p2 p2b p3 p3b vdda vssa core
xcore7 inp inn pga1_7p pga1_7n vtail g l1 l1b l2 l2b l3 l3b p1 p1b p2 p2b p3 p3b vdda vssa core
xcore8 inp inn pga1_8p pga1_8n vtail g l1 l1b l2 l2b l3 l3b p1 p1b p2 p2b p3 p3b vdda vssa core
xcore9 inp inn pga1_9p pga1_9n vtail g l1 l1b l2 l2b l3 l3b p1 p1b p2 p2b p3 p3b vdda vssa core
xcore10 inp inn pga1_10p pga1_10n vtail g l1 l1b l2 l2b l3 l3b p1 p1b p2 p2b p3 p3b vdda vssa
+ core
.ends

* six groups, 60 cores
xgroup1 in_lnap in_lnan vtail gain lna_x1 lna_x1b lna_x2 lna_x2b lna_x3 lna_x3b
+ pga_x1 pga_x1b pga_x2 pga_x2b pga_x3 pga_x3b vdda vssa core_group
xgroup2 in_lnap in_lnan vtail gain lna_x1 lna_x1b lna_x2 lna_x2b lna_x3 lna_x3b
+ pga_x1 pga_x1b pga_x2 pga_x2b pga_x3 pga_x3b vdda vssa core_group
xgroup3 in_lnap in_lnan vtail gain lna_x1 lna_x1b lna_x2 lna_x2b lna_x3 lna_x3b
+ pga_x1 pga_x1b pga_x2 pga_x2b pga_x3 pga_x3b vdda vssa core_group
xgroup4 in_lnap in_lnan vtail gain lna_x1 lna_x1b lna_x2 lna_x2b lna_x3 lna_x3b
+ pga_x1 pga_x1b pga_x2 pga_x2b pga_x3 pga_x3b vdda vssa core_group
xgroup5 in_lnap in_lnan vtail gain lna_x1 lna_x1b lna_x2 lna_x2b lna_x3 lna_x3b
+ pga_x1 pga_x1b pga_x2 pga_x2b pga_x3 pga_x3b vdda vssa core_group
xgroup6 in_lnap in_lnan vtail gain lna_x1 lna_x1b lna_x2 lna_x2b lna_x3 lna_x3b
+ pga_x1 pga_x1b pga_x2 pga_x2b pga_x3 pga_x3b vdda vssa core_group

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* the chain's operating point
load operating.raw
alter vsink dc = $&sink
alter vcm_lna dc = $&cm_lna
destroy all

* each stage's outputs, LNA then PGA1; only these are saved
set saved = ( in_lnap in_lnan )
foreach group 1 2 3 4 5 6
  foreach unit 1 2 3 4 5 6 7 8 9 10
    set lna = xgroup{$group}.xcore{$unit}.midp
    set pga = xgroup{$group}.pga1_{$unit}p
    set saved = ( $saved $lna xgroup{$group}.xcore{$unit}.midn $pga xgroup{$group}.pga1_{$unit}n )
  end
end

save $saved
dc vindex 0 12 1
wrdata core.txt $saved
rusage time
.endc
.end
