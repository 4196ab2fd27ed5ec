bias operating point

* supply ramp, with the bias cell's own current read by vcell
vsupply vdda 0 pwl(0 0 10u {vdd})
vcell vdda vddbias 0

* bench bias current
iibias 0 ibias dc 2u
ribias ibias 0 100meg
cibias ibias 0 1p

xbias ibias vtail vb sink servo servo vddbias 0 bias

* ambient sink pin held at 0.7 V
vsink sink 0 0.7

* 1.5 uA of photocurrent into VB at 64 us
iinject 0 vb pwl(0 0 64u 0 64.5u 1.5u)
rinject vb 0 100meg

* tail loads, in 2 um fingers, drains dropping about 0.3 V in rppd
xrlna vdda dlna 0 rppd w=1u l=39u
xtlna dlna vtail 0 0 sg13_lv_nmos w=18u l=2u ng=9
xrpga1 vdda dpga1 0 rppd w=1u l=167u
xtpga1 dpga1 vtail 0 0 sg13_lv_nmos w=4u l=2u ng=2
xrpga2 vdda dpga2 0 rppd w=1u l=167u
xtpga2 dpga2 vtail 0 0 sg13_lv_nmos w=4u l=2u ng=2
xrpga3 vdda dpga3 0 rppd w=1u l=167u
xtpga3 dpga3 vtail 0 0 sg13_lv_nmos w=4u l=2u ng=2
xrpga4 vdda dpga4 0 rppd w=1u l=167u
xtpga4 dpga4 vtail 0 0 sg13_lv_nmos w=4u l=2u ng=2
xrpga5 vdda dpga5 0 rppd w=1u l=167u
xtpga5 dpga5 vtail 0 0 sg13_lv_nmos w=4u l=2u ng=2
xrlad vdda dlad 0 rppd w=1u l=334u
xtlad dlad vtail 0 0 sg13_lv_nmos w=2u l=2u

* sixth PGA tail under a test pair, drains held at the PGA output common mode
xtpga6 ntest vtail 0 0 sg13_lv_nmos w=4u l=2u ng=2
xtest1 dtest1 gtest1 ntest 0 sg13_lv_nmos w=4u l=1u
xtest2 dtest2 gtest2 ntest 0 sg13_lv_nmos w=4u l=1u
vcm vdda ncm 0.107
vtest1 ncm dtest1 0
vtest2 ncm dtest2 0

* test pair input at the same common mode, 1 mV differential step at 60 us
vstep1 gtest1 ncm pwl(0 -0.5m 60u -0.5m 61u 0.5m)
vstep2 gtest2 ncm pwl(0 0.5m 60u 0.5m 61u -0.5m)

* copy of R_ref (w = 1u, l = 120.7u in the cell) at its own bias, 31 mV across it
vrtop vdda nrtop 0.1
vrref nrtop nrbot 31m
xrcopy nrtop nrbot 0 rppd w=1u l=120.7u

.control
set num_threads=1
option method=gear reltol=1e-4
save vb i(vcell) i(vsink) i(vtest1) i(vtest2) i(vrref) gtest1 gtest2
tran 20n 80u 0 50n

* operating point at 59 us
meas tran icell find i(vcell) at=59u
meas tran isink find i(vsink) at=59u
meas tran vbias find v(vb) at=59u
let itest = i(vtest1) + i(vtest2)
meas tran itail find itest at=59u
meas tran irref find i(vrref) at=59u

* test pair current before and after the step
let idiff = i(vtest1) - i(vtest2)
let vdiff = v(gtest1) - v(gtest2)
meas tran idiff_low find idiff at=59u
meas tran idiff_high find idiff at=63u
meas tran vdiff_low find vdiff at=59u
meas tran vdiff_high find vdiff at=63u

* VB before and after the injected current
meas tran vb_loaded find v(vb) at=80u
meas tran vb_peak max v(vb) from=64u to=80u

* figures
let sink_error_na = abs(-isink - 100n) * 1e9
let vb_v = vbias
let vb_shift_mv = (vb_loaded - vbias) * 1e3
let vb_overshoot_mv = (vb_peak - vb_loaded) * 1e3
let itail_ua = itail * 1e6
let ibias_vdda_ua = icell * 1e6
let gm = (idiff_high - idiff_low) / (vdiff_high - vdiff_low)
let rref = -31m / irref
let replica_gm_r = gm * rref
echo "sink_error_na = $&sink_error_na"
echo "vb_v = $&vb_v"
echo "vb_shift_mv = $&vb_shift_mv"
echo "vb_overshoot_mv = $&vb_overshoot_mv"
echo "itail_ua = $&itail_ua"
echo "ibias_vdda_ua = $&ibias_vdda_ua"
echo "replica_gm_r = $&replica_gm_r"
.endc
.end
