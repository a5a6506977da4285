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
let shifted_cm_mv = 0
let incm_shift = 0.05
alter vincm dc = incm_shift
op
let cm1 = abs((v(xdut.n1p) + v(xdut.n1n)) / 2 - v(vcm))
let cm2 = abs((v(xdut.n2p) + v(xdut.n2n)) / 2 - v(vcm))
let cm3 = abs((v(outp) + v(outn)) / 2 - v(vcm))
let const.shifted_cm_mv = 1000 * cm1
if cm2 > cm1
  let const.shifted_cm_mv = 1000 * cm2
end
if 1000 * cm3 > const.shifted_cm_mv
  let const.shifted_cm_mv = 1000 * cm3
end
setplot const
print shifted_cm_mv
if shifted_cm_mv < cm_limit * 1000
  ac dec 100 10k 200meg
  write ac_cm_high.raw v(outp) v(outn) v(sp) v(sn)
else
  echo "no shifted run: a node common mode is off vcm with the input common mode 50 mV high, so no figure is read"
end

setplot const
alter vincm dc = -incm_shift
op
let cm1 = abs((v(xdut.n1p) + v(xdut.n1n)) / 2 - v(vcm))
let cm2 = abs((v(xdut.n2p) + v(xdut.n2n)) / 2 - v(vcm))
let cm3 = abs((v(outp) + v(outn)) / 2 - v(vcm))
let const.shifted_cm_mv = 1000 * cm1
if cm2 > cm1
  let const.shifted_cm_mv = 1000 * cm2
end
if 1000 * cm3 > const.shifted_cm_mv
  let const.shifted_cm_mv = 1000 * cm3
end
setplot const
print shifted_cm_mv
if shifted_cm_mv < cm_limit * 1000
  ac dec 100 10k 200meg
  write ac_cm_low.raw v(outp) v(outn) v(sp) v(sn)
else
  echo "no shifted run: a node common mode is off vcm with the input common mode 50 mV low, so no figure is read"
end
.endc
.end
