yamgmc passband gain at one tone
* ----------------------------------------------------------------------------
* tone.sp  1 MHz gain at the tuned Vc
* ----------------------------------------------------------------------------
.include testbench.inc

* Differential 1 MHz tone, 100 mV peak
vsp  sp  incm  dc 0  ac 0.5      sin(0 0.05 1meg)
vsn  sn  incm  dc 0  ac 0.5 180  sin(0 -0.05 1meg)

.save v(outp) v(outn) v(sp) v(sn)

.include vcsearch.inc

.control
set num_threads=1

* Tone
tran 2n 10u 0 2n
write tone.raw v(outp) v(outn) v(sp) v(sn)

* Input common mode at both ends of its range, at the same Vc
setplot const
let incm_shift = 0.05
alter vincm dc = incm_shift
tran 2n 10u 0 2n
write tone_cm_high.raw v(outp) v(outn) v(sp) v(sn)

setplot const
alter vincm dc = -incm_shift
tran 2n 10u 0 2n
write tone_cm_low.raw v(outp) v(outn) v(sp) v(sn)
.endc
.end
