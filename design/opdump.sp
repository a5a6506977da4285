yamgmc operating point at the nominal Vc
* ----------------------------------------------------------------------------
* opdump.sp  filter operating point written for the nodeset generator
* ----------------------------------------------------------------------------
.include ../benches/testbench.inc

vsp  sp  vcmsrc  dc 0
vsn  sn  vcmsrc  dc 0

.save all

.control
set num_threads=1
op
write opdump.raw all
let node1_cm_mv = 1000 * abs((v(xdut.n1p) + v(xdut.n1n)) / 2 - v(vcm))
let node2_cm_mv = 1000 * abs((v(xdut.n2p) + v(xdut.n2n)) / 2 - v(vcm))
let node3_cm_mv = 1000 * abs((v(outp) + v(outn)) / 2 - v(vcm))
print node1_cm_mv node2_cm_mv node3_cm_mv
.endc
.end
