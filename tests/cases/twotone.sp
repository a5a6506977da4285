two tones through a known square and cubic law
* ----------------------------------------------------------------------------
* twotone.sp  square and cubic law with known products
* ----------------------------------------------------------------------------
* outp - outn = x + 0.05 x^2 - 0.2 x^3 for two 0.1 V tones at 1.0 and 1.2 MHz.
* Each fundamental is 0.1 - 2.25 * 0.2 * 0.1^3 = 0.09955 V, f2 - f1 and f1 + f2
* are 0.05 * 0.1^2 (-45.98 dBc), 2f1 and 2f2 half that (-52.00 dBc), and every
* third-order intermodulation product 0.75 * 0.2 * 0.1^3 (-56.44 dBc), and 3f1 and
* 3f2 a third of that (-65.98 dBc).
vtone1  a  0  sin(0 0.1 1.0meg)
vtone2  x  a  sin(0 0.1 1.2meg)
* Powers are written as products, because the ^ operator of this ngspice
* gave other products than the polynomial.
bp  outp  0  v = 0.875 + 0.5 * (v(x) + 0.05 * v(x) * v(x) - 0.2 * v(x) * v(x) * v(x))
bn  outn  0  v = 0.875 - 0.5 * (v(x) + 0.05 * v(x) * v(x) - 0.2 * v(x) * v(x) * v(x))
rp  outp  0  1meg
rn  outn  0  1meg
.control
set num_threads=1
tran 2n 15u 0 2n
write twotone.raw v(outp) v(outn)
.endc
.end
