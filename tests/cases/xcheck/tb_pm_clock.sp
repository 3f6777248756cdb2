* tb_pm_clock: a synthetic locked-loop record for the spur pipeline's cross-check (issue 21;
* tests/test_8c_xcheck_signals.tcl). No device: ideal bench stimulus only (B and pulse sources).
* The wave file has the loop bench's format (benches/loops/tb_loop.sp: wrdata, single scale, vector
* names; columns time v(ref) v(fb) v(vcont) v(out)) and is read by the real benches/loops/analyse.py
* with the arguments tb_loop passes.
*   ref   : 20 MHz reference, rising at 50 ps + n x 50 ns
*   fb    : the divided output, 20 MHz, lagging ref by @LAG@ s (out / 48: its modulation repeats
*           every reference period, so every fb edge falls at the same phase of it)
*   vcont : constant
*   out   : 960 MHz rail-to-rail clock VDD/2 (1 + tanh(A sin th)/tanh(A)),
*           th = 2 pi 48 fREF t' + beta sin(2 pi k fREF t'), t' = t - 50 ps: phase modulated at
*           k fREF = @FM@ Hz with index beta = @BETA@ (first sideband 20 log10(J1/J0) = @DBC@ dBc).
*           A = @A@ gives 10-90 % edges of @EDGE@ s, the edge of the VCO's buffered out driving div48.
*           Any periodic function of th keeps the sidebands of its fundamental at J1(beta)/J0(beta).
* analyse.py sha256 @SHA@ (the result cache stamps the deck's text: a changed script runs it again)
Vref ref 0 pulse(0 @VDD@ 0 100p 100p 24.9n 50n)
Vfb fb 0 pulse(0 @VDD@ @LAG@ 100p 100p 24.9n 50n)
Vvc vcont 0 @VC@
Bout out 0 v = @VDD@/2*(1 + tanh(@A@*sin(6.283185307179586*@F0@*(time-50e-12) + @BETA@*sin(6.283185307179586*@FM@*(time-50e-12))))/tanh(@A@))
.control
set noaskquit
set num_threads=1
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata @WAVE@ v(ref) v(fb) v(vcont) v(out)
shell @PYTHON@ @ROOT@/benches/loops/analyse.py @WAVE@ @ARGS@ --out @MEAS@
@RMWAVE@
.endc
.end
