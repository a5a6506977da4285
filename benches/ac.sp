yamgmc tuned ac response
* ----------------------------------------------------------------------------
* ac.sp  edge, stopband and ripple at the tuned Vc
* ----------------------------------------------------------------------------
.include testbench.inc

* Differential drive
vsp  sp  incm  dc 0  ac 0.5
vsn  sn  incm  dc 0  ac 0.5 180

.include vcsearch.inc

.control
set num_threads=1

* Tuned response
ac dec 100 10k 200meg
write ac.raw v(outp) v(outn) v(sp) v(sn)

* Input common mode at both ends of its range, at the same Vc
setplot const
let incm_shift = 0.05
alter vincm dc = incm_shift
op
let shifted_cm1_mv = ((v(xdut.n1p) + v(xdut.n1n)) / 2 - v(vcm)) * 1000
print shifted_cm1_mv
ac dec 100 10k 200meg
write ac_cm_high.raw v(outp) v(outn) v(sp) v(sn)

setplot const
alter vincm dc = -incm_shift
op
let shifted_cm1_mv = ((v(xdut.n1p) + v(xdut.n1n)) / 2 - v(vcm)) * 1000
print shifted_cm1_mv
ac dec 100 10k 200meg
write ac_cm_low.raw v(outp) v(outn) v(sp) v(sn)
.endc
.end
