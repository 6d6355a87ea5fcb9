* orrmill measure check: Middlebrook double injection on an ideal positive-feedback loop
* node a drives the forward path, node b is the loop's return
rl a 0 1k
cl a 0 2p
ereturn e 0 a 0 0.5
rs e b 500
vb b n 0
vinj m n dc 0 ac 1
va m a 0
iinj 0 n dc 0 ac 0
.control
set num_threads=1
ac dec 5 1e6 1e10
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 5 1e6 1e10
write stability.raw ac1.all ac2.all
.endc
.end
