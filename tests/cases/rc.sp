rc low-pass with a 159.155 kHz corner
vin in 0 dc 0 ac 1 sin(0 0.1 100k)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
ac dec 200 1k 100meg
write ac.raw v(out) v(in)
tran 20n 50u 0 20n
write tran.raw v(out) v(in)
.endc
.end
