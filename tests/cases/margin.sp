* orrmill measure check: Middlebrook double injection on an ideal negative-feedback loop of two poles
* return ratio 100 / ((1 + jf/1MHz) (1 + jf/100MHz)); node a drives the forward path, node b is the loop's return
ra a 0 1meg
einvert x 0 a 0 -100
r1 x y 1k
c1 y 0 159.155p
ebuffer z 0 y 0 1
r2 z w 1k
c2 w 0 1.59155p
ereturn e 0 w 0 1
rs e b 1
vb b n 0
vinj m n dc 0 ac 1
va m a 0
iinj 0 n dc 0 ac 0
.control
set num_threads=1
ac dec 50 1e3 1e10
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 50 1e3 1e10
write margin.raw ac1.all ac2.all
.endc
.end
