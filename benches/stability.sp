servo loop gain

vsupply vdda 0 {vdd}

* bench bias current
iibias 0 ibias dc 2u
ribias ibias 0 100meg
cibias ibias 0 1p

* loop broken between eaout and tailin, closed at DC through lbreak
xbias ibias vtail vb sink eaout tailin vdda 0 bias
lbreak eaout tailin 1e9
cinject ninject tailin 1
vinject ninject 0 dc 0 ac 1

* copy of the tailin load on the error amplifier side: the driver's gate and the Miller
* capacitor, their far ends following vtail
xdummy ndummy eaout vdda vdda sg13_lv_pmos w=10u l=2u
xdummymiller eaout ndummy cap_cmim w=15u l=15u
edummy ndummy 0 vtail 0 1

vsink sink 0 0.7

* tail loads, in 2 um fingers, drains dropping about 0.3 V in rppd
xrlna vdda dlna 0 rppd w=1u l=39u
xtlna dlna vtail 0 0 sg13_lv_nmos w=18u l=2u ng=9
vpga1 vdda npga1 0
xrpga1 npga1 dpga1 0 rppd w=1u l=167u
xtpga1 dpga1 vtail 0 0 sg13_lv_nmos w=4u l=2u ng=2
xrpga2 vdda dpga2 0 rppd w=1u l=167u
xtpga2 dpga2 vtail 0 0 sg13_lv_nmos w=4u l=2u ng=2
xrpga3 vdda dpga3 0 rppd w=1u l=167u
xtpga3 dpga3 vtail 0 0 sg13_lv_nmos w=4u l=2u ng=2
xrpga4 vdda dpga4 0 rppd w=1u l=167u
xtpga4 dpga4 vtail 0 0 sg13_lv_nmos w=4u l=2u ng=2
xrpga5 vdda dpga5 0 rppd w=1u l=167u
xtpga5 dpga5 vtail 0 0 sg13_lv_nmos w=4u l=2u ng=2
xrpga6 vdda dpga6 0 rppd w=1u l=167u
xtpga6 dpga6 vtail 0 0 sg13_lv_nmos w=4u l=2u ng=2
xrlad vdda dlad 0 rppd w=1u l=334u
xtlad dlad vtail 0 0 sg13_lv_nmos w=2u l=2u

.control
set num_threads=1
save eaout tailin i(vpga1)

* check that the loop settled where it regulates, else write no table
op
let idle = i(vpga1)
echo "stability: PGA tail current $&idle A at the operating point"
if idle > 2u
  if idle < 30u
    ac dec 40 1 1g
    let loop_re = real(-v(eaout) / v(tailin))
    let loop_im = imag(-v(eaout) / v(tailin))
    set wr_singlescale
    set wr_vecnames
    wrdata loop.txt loop_re loop_im
  end
end
.endc
.end
