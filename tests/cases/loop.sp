loop broken at a loaded node, voltage and current injection
* ----------------------------------------------------------------------------
* loop.sp  a loop whose driver impedance equals its load at DC
* ----------------------------------------------------------------------------
* Driver: gain -1000 with a pole at 100 kHz, 20 kOhm out
e1     p   0   g  0  -1000
r1     p   q   1k
c1     q   0   1.59155n
e2     x   0   q  0  1
rs     x   t   20k

* Break and load: 20 kOhm with 1 pF
vinject g  t   dc 0 ac 0
iinject 0  g   dc 0 ac 0
rl     g   0   20k
cl     g   0   1p

.control
set num_threads=1
alter @vinject[acmag] = 1
ac dec 100 1k 1g
write loopv.raw v(t) v(g)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 100 1k 1g
let ireturn = -i(vinject)
let iload = 1 + ireturn
write loopi.raw ireturn iload
.endc
.end
