servo start-up

* 10 us supply ramp, bias current present from the start
vsupply vdda 0 pwl(0 0 10u {vdd})
iibias 0 ibias dc 2u
ribias ibias 0 100meg
cibias ibias 0 1p

xbias ibias vtail vb sink servo servo vdda 0 bias
vsink sink 0 0.7

* tail loads, each current read through its own source
vlna vdda nlna 0
xrlna nlna dlna 0 rppd w=1u l=39u
xtlna dlna vtail 0 0 sg13_lv_nmos w=18u l=2u ng=9
vpga1 vdda npga1 0
xrpga1 npga1 dpga1 0 rppd w=1u l=167u
xtpga1 dpga1 vtail 0 0 sg13_lv_nmos w=4u l=2u ng=2
vpga2 vdda npga2 0
xrpga2 npga2 dpga2 0 rppd w=1u l=167u
xtpga2 dpga2 vtail 0 0 sg13_lv_nmos w=4u l=2u ng=2
vpga3 vdda npga3 0
xrpga3 npga3 dpga3 0 rppd w=1u l=167u
xtpga3 dpga3 vtail 0 0 sg13_lv_nmos w=4u l=2u ng=2
vpga4 vdda npga4 0
xrpga4 npga4 dpga4 0 rppd w=1u l=167u
xtpga4 dpga4 vtail 0 0 sg13_lv_nmos w=4u l=2u ng=2
vpga5 vdda npga5 0
xrpga5 npga5 dpga5 0 rppd w=1u l=167u
xtpga5 dpga5 vtail 0 0 sg13_lv_nmos w=4u l=2u ng=2
vpga6 vdda npga6 0
xrpga6 npga6 dpga6 0 rppd w=1u l=167u
xtpga6 dpga6 vtail 0 0 sg13_lv_nmos w=4u l=2u ng=2
vlad vdda nlad 0
xrlad nlad dlad 0 rppd w=1u l=334u
xtlad dlad vtail 0 0 sg13_lv_nmos w=2u l=2u

.control
set num_threads=1
option method=gear reltol=1e-4
save vdda i(vlna) i(vpga1) i(vpga2) i(vpga3) i(vpga4) i(vpga5) i(vpga6) i(vlad)
tran 20n 60u 0 20n
set wr_singlescale
set wr_vecnames
wrdata table.txt v(vdda) i(vlna) i(vpga1) i(vpga2) i(vpga3) i(vpga4) i(vpga5) i(vpga6) i(vlad)
.endc
.end
