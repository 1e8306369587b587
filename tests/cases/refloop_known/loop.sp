two-pole loop with loading on both sides of the probe, for the refloop measurement
* forward side: input resistance ri, inverting stage gm1 into r1 c1, non-inverting stage gm2 into r2 c2 at the return side

ri forward 0 10k
g1 a 0 forward 0 1m
r1 a 0 100k
c1 a 0 1.5915n
g2 0 return a 0 1m
r2 return 0 10k
c2 return 0 159.15p

vprobe forward return dc 0 ac 0
iinject 0 forward dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
alter vprobe acmag=1
ac dec 20 10 100meg
let return_re = real(v(return))
let return_im = imag(v(return))
let forward_re = real(v(forward))
let forward_im = imag(v(forward))
wrdata voltage_run.txt return_re return_im forward_re forward_im
alter vprobe acmag=0
alter iinject acmag=1
ac dec 20 10 100meg
let probe_re = real(i(vprobe))
let probe_im = imag(i(vprobe))
wrdata current_run.txt probe_re probe_im
.endc
.end
