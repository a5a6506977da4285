yamgmc input-referred noise
* ----------------------------------------------------------------------------
* noise.sp  integrated input noise from 10 kHz to 5 MHz
* ----------------------------------------------------------------------------
.include testbench.inc

* Differential drive from one source, so that .noise has one input
vin  vn  0       dc 0  ac 1
esp  sp  vcmsrc  vn 0  0.5
esn  sn  vcmsrc  vn 0  -0.5

.save v(outp) v(outn) v(sp) v(sn)

.include vcsearch.inc

.control
set num_threads=1

* Noise
* A .save list leaves .noise with nothing to store, so the list is widened here.
* The sweep starts at 9.97635 kHz so that its 55th point falls on 5.000 MHz,
* since 20 points a decade from 10 kHz stop at 4.47 MHz, short of the band's
* top, where the input-referred density is highest. The extra 24 Hz at the
* bottom is read too.
save all
noise v(outp,outn) vin dec 20 9.97635k 5.0001meg
let noise_uvrms = inoise_total * 1e6
print noise_uvrms

* Input noise density, in the plot before the totals
setplot previous
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
