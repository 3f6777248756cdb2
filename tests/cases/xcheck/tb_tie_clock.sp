* tb_tie_clock: a synthetic locked-loop record for the jitter pipeline's cross-check (issue 21;
* tests/test_8c_xcheck_signals.tcl). No device: ideal bench stimulus only (PWL and pulse sources).
* The wave file has the loop bench's format (benches/loops/tb_loop.sp; columns time v(ref) v(fb)
* v(vcont) v(out)) and is read by the real benches/jitter/jitter.py with the arguments tb_loop passes.
*   ref, fb, vcont : 20 MHz reference, its divided output lagging by @LAG@ s, constant Vcont
*   out : a 960 MHz clock whose k-th rising edge (VDD/2 crossing) sits at (k + 1/2) / 960 MHz + d_k,
*         linear edges of @EDGE@ s, falling edges undisplaced. d_k: @NOTE@
* jitter.py sha256 @SHA@ (the result cache stamps the deck's text: a changed script runs it again)
Vref ref 0 pulse(0 @VDD@ 0 100p 100p 24.9n 50n)
Vfb fb 0 pulse(0 @VDD@ @LAG@ 100p 100p 24.9n 50n)
Vvc vcont 0 @VC@
Vout out 0 pwl(@OUTPWL@)
.control
set noaskquit
set num_threads=1
tran @TSTEP@ @TSTOP@ 0 @TMAX@
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata @WAVE@ v(ref) v(fb) v(vcont) v(out)
shell @PYTHON@ @ROOT@/benches/jitter/jitter.py @WAVE@ @JARGS@ --out @MEAS@
@RMWAVE@
.endc
.end
