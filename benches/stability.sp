servo loop gain

vsupply vdda 0 {vdd}

* bench bias current
iibias 0 ibias dc 2u
ribias ibias 0 100meg
cibias ibias 0 1p

* loop opened for AC only, at the error amplifier's output, by a probe source in series and a
* current source beside it (double injection)
* Both sides of the break are loaded by the circuit itself: the Miller capacitor bridges the
* driver, so a single voltage injection would fold its local loop into the servo's return ratio.
xbias ibias vtail vb sink eaout tailin vdda 0 bias
vprobe tailin eaout dc 0 ac 1
iprobe 0 tailin dc 0 ac 0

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
save eaout tailin i(vprobe) i(vpga1)

* check that the loop settled where it regulates, else write no table
op
let idle = i(vpga1)
echo "stability: PGA tail current $&idle A at the operating point"
if idle > 2u
  if idle < 30u
    * inject a voltage, then a current
    ac dec 40 1 1g
    set voltage_plot = $curplot
    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 40 1 1g
    let return_re = real({$voltage_plot}.v(eaout))
    let return_im = imag({$voltage_plot}.v(eaout))
    let forward_re = real({$voltage_plot}.v(tailin))
    let forward_im = imag({$voltage_plot}.v(tailin))
    let current_re = real(i(vprobe))
    let current_im = imag(i(vprobe))
    set wr_singlescale
    set wr_vecnames
    wrdata loop.txt return_re return_im forward_re forward_im current_re current_im
  end
end
.endc
.end
