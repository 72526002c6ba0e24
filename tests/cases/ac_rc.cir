* Differential RC low-pass behind a gain of 10, then 2.5, R = 1k, C = 50p and 400p, then 60p and 480p, written as the ac testbench writes its runs
.param cap=50p gain=5
vin in 0 dc 0 ac 1
ep drive_p 0 in 0 {gain}
en drive_n 0 in 0 {-gain}
rp drive_p outp 1k
rn drive_n outn 1k
cp outp 0 {cap}
cn outn 0 {cap}

.control
set num_threads=1
ac dec 40 10k 100Meg
let out = v(outp) - v(outn)
write ac_fast.raw out
alterparam cap=400p
reset
ac dec 40 1k 10Meg
let out = v(outp) - v(outn)
write ac_slow.raw out

alterparam gain=1.25
alterparam cap=480p
reset
ac dec 40 1k 10Meg
let out = v(outp) - v(outn)
write ac_slow_low.raw out
alterparam cap=60p
reset
ac dec 40 10k 100Meg
let out = v(outp) - v(outn)
write ac_fast_low.raw out
.endc
.end
