measure_noise_pad_source: matched 6 dB pi pad fed from a testbench's own 100 ohm source resistor

* the test fills in the circuit temperature, the testbench's source statement and the control lines
* with which the testbench holds it. The pad's resistors sit at the circuit temperature
.temp @TEMP@

vsource src inn dc 0 ac 1
@SOURCE@
rinput inp inn 300.952048
rseriesp inp outp 37.351877
rseriesn inn outn 37.351877
routput outp outn 300.952048
rground inn 0 1k

.control
@HOLD@
noise v(outp,outn) vsource lin 11 1G 3G
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.data inoise_spectrum
.endc

.end
