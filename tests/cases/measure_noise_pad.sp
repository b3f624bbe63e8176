measure_noise_pad: matched 6 dB pi pad fed from a 100 ohm differential source

* all resistors at 290 K, at which a matched pad has a noise figure equal to its loss
.temp 16.85

v1 sp inn dc 0 ac 1
rsource sp inp 100
rinput inp inn 300.952048
rseriesp inp outp 37.351877
rseriesn inn outn 37.351877
routput outp outn 300.952048
rground inn 0 1k

.control
noise v(outp,outn) v1 lin 11 1G 3G
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.data inoise_spectrum
.endc

.end
