yamgmc recovery from a latched common mode
* ----------------------------------------------------------------------------
* latch.sp  recovery with node 2 started at vdd, nodes 1 and 3 low
* ----------------------------------------------------------------------------
.include testbench.inc

* Inputs at vcm, a small signal only for the Vc search
vsp  sp  vcmsrc  dc 0  ac 0.5
vsn  sn  vcmsrc  dc 0  ac 0.5 180

* The transient starts from the state that an input CM pulse can leave, with
* node 2 at the supply and nodes 1 and 3 low.
.ic v(xdut.n2p)={vdd} v(xdut.n2n)={vdd} v(xdut.n1p)=0.45 v(xdut.n1n)=0.45 v(outp)=0.45 v(outn)=0.45

.save v(outp) v(outn) v(sp) v(sn) v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n)

.include vcsearch.inc

.control
set num_threads=1

* Start from the latched state
tran 10n 20u 0 10n
write latch.raw v(outp) v(outn) v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n)
.endc
.end
