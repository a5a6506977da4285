yamgmc supply power
* ----------------------------------------------------------------------------
* power.sp  mean supply power at the tuned Vc, inputs idle
* ----------------------------------------------------------------------------
.include testbench.inc

vsp  sp  vcmsrc  dc 0  ac 0.5
vsn  sn  vcmsrc  dc 0  ac 0.5 180

.save v(outp) v(outn) v(sp) v(sn) v(vdd) i(vsupply)

.include vcsearch.inc

.control
set num_threads=1

* Mean supply current from a transient
tran 10n 10u
meas tran supply_current avg i(vsupply) from=5u to=10u
let power_mw = -supply_current * v(vdd)[0] * 1000
print power_mw
.endc
.end
