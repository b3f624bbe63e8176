measure_divider_noise: 100 ohm over 300 ohm, whose output noise is 3/4 from the upper resistor

.temp 16.85
v1 in 0 dc 0 ac 1
rupper in out 100
rlower out 0 300

.control
noise v(out) v1 lin 3 1e6 2e6 1
setplot noise2
print all
.endc

.end
