yamgmc gate lag resistance at the corners
* ----------------------------------------------------------------------------
* gatelag.sp  PMOS triode gate lag against the poly it replaced
* ----------------------------------------------------------------------------
vsupply  vdd  0  {vdd}
vground  vss  0  0

* PMOS of the unit, gate at vss and well at its input, 1 mV across it
vmos_in   mos_in   0  0.875
vmos_out  mos_out  0  0.874
xmos      mos_out  vss  mos_in  mos_in  sky130_fd_pr__pfet_01v8_lvt w=7.25 l=0.5 nf=1 ad=2.103 as=2.103 pd=15.08 ps=15.08

* Poly gate resistor of the earlier unit
vpoly_in   poly_in   0  0.875
vpoly_out  poly_out  0  0.874
xpoly      poly_in   poly_out  vss  sky130_fd_pr__res_high_po_0p35 l=1.8

.control
set num_threads=1
op
let mos_kohm = 1e-6 / abs(i(vmos_out))
let poly_kohm = 1e-6 / abs(i(vpoly_out))
print mos_kohm poly_kohm
.endc
.end
