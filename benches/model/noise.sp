model parameters: output noise of one core in its amplify phase
.include mdac_loop.inc

* klu breaks .noise
.options sparse

.control
set num_threads=1
option sparse
noise v(outp, outn) vdrvp dec 20 1k 10g
setplot noise2
let output_noise = onoise_total
echo "output_noise = $&output_noise"
quit
.endc
.end
