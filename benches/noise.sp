majnull noise: input-referred noise current at 100 kOhm and 43 dB
.include cells/chain.spice
.include cells/slicer.spice
.include benches/channel_ac.cir

.control
set num_threads=1
alterparam sense100k = 1
reset

* calibrate the 43 dB state
.include benches/balance.ctl

* output noise, 1 kHz to 10 MHz
noise v(outp,outn) ipd dec 40 1k 10meg

* keep the spectra for the datasheet
setplot noise1
set noise_plot = $curplot
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum

* mid-band transimpedance, from the same sweep's gain at its 10 kHz point
* The noise analysis solves the gain at every point, so a separate .ac would only repeat the
* operating point.
let gain = onoise_spectrum/inoise_spectrum
let midband = frequency[40]
let transimpedance = gain[40]
let zt_kohm = transimpedance/1e3
echo "noise: transimpedance read at $&midband Hz"
echo "zt_kohm = $&zt_kohm"
setplot noise2
let in_rms = onoise_total/{$noise_plot}.transimpedance
let in_rms_na = in_rms*1e9
let out_rms_mv = onoise_total*1e3
echo "out_rms_mv = $&out_rms_mv"
echo "in_rms_na = $&in_rms_na"
.endc
.end
