* noise_rc: the output noise of an RC low-pass, 1 kohm and 1 pF: sqrt(kT/C) = 64.3 uV at 27 C.
* A case for the bench library's solver rule: a deck with a noise analysis must run and measure
* (ngspice 45 refuses a noise analysis under option KLU, which bench::deck sets on other decks).
@MODEL_LINES@
.temp 27
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1p
.control
noise v(out) V1 dec 20 1e3 1e12
setplot noise2
let vn = onoise_total
echo "vn $&vn" > @MEAS@
.endc
.end
