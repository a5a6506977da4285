yamgmc settled operating point at the nominal Vc
* ----------------------------------------------------------------------------
* opdump.sp  filter operating point written for the nodeset generator
* ----------------------------------------------------------------------------
.include ../benches/testbench.inc

vsp  sp  vcmsrc  dc 0
vsn  sn  vcmsrc  dc 0

.save all

.control
set num_threads=1

* The solution is read from the end of a transient, not from the operating
* point, because gmin and source stepping can end on the unstable second DC
* solution of the ladder, which decays within about 1 us.
tran 20n 10u 9.9u
write opdump.raw all
let last = length(v(outp)) - 1
let node1_cm_mv = 1000 * abs((v(xdut.n1p)[last] + v(xdut.n1n)[last]) / 2 - v(vcm)[last])
let node2_cm_mv = 1000 * abs((v(xdut.n2p)[last] + v(xdut.n2n)[last]) / 2 - v(vcm)[last])
let node3_cm_mv = 1000 * abs((v(outp)[last] + v(outn)[last]) / 2 - v(vcm)[last])
print node1_cm_mv node2_cm_mv node3_cm_mv
.endc
.end
