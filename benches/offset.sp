yamgmc input-referred offset
* ----------------------------------------------------------------------------
* offset.sp  DC offset of one mismatch sample at the tuned Vc
* ----------------------------------------------------------------------------
.include testbench.inc

* Inputs held at vcm, a small signal only for the Vc search
vsp  sp  vcmsrc  dc 0  ac 0.5
vsn  sn  vcmsrc  dc 0  ac 0.5 180

.save v(outp) v(outn) v(sp) v(sn)

.include vcsearch.inc

.control
set num_threads=1

* DC gain, into a const vector made first so that the plot change keeps it
setplot const
let dc_gain = 1
ac lin 1 1k 1k
let dc_gain = mag(v(outp) - v(outn)) / mag(v(sp) - v(sn))
let const.dc_gain = dc_gain
setplot const

* Offset from a transient
tran 10n 10u
let out_diff = v(outp) - v(outn)
meas tran out_offset avg out_diff from=8u to=10u
let offset_mv = out_offset / const.dc_gain * 1000
print offset_mv
.endc
.end
