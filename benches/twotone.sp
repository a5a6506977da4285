yamgmc two-tone intermodulation
* ----------------------------------------------------------------------------
* twotone.sp  IM3 of 1.0 and 1.2 MHz tones at the tuned Vc
* ----------------------------------------------------------------------------
.include testbench.inc

.option reltol=1e-4

* Two tones, 100 mV peak differential each
vsp1  sp   sp2     dc 0  ac 0.5      sin(0 0.05 1.0meg)
vsp2  sp2  vcmsrc  dc 0              sin(0 0.05 1.2meg)
vsn1  sn   sn2     dc 0  ac 0.5 180  sin(0 -0.05 1.0meg)
vsn2  sn2  vcmsrc  dc 0              sin(0 -0.05 1.2meg)

.save v(outp) v(outn) v(sp) v(sn)

.include vcsearch.inc

.control
set num_threads=1

* Two tones
tran 2n 15u 0 2n
write twotone.raw v(outp) v(outn)
.endc
.end
