* tb_calib: trnoise calibration on a static, noiseless stand-in of one ring stage (issue 6).
* Every element here is a bench element: noiseless resistors (noisy=0), ideal capacitors and the
* trnoise current sources. No transistor: the stage's own device noise is absent by construction.
* @WHAT@
.temp @TEMP@
.option seed=@SEED@
@NODES@
.control
set noaskquit
set num_threads=1
option numdgt=12
tran @STEP@ @TSTOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ @VECS@
shell @PYTHON@ @ROOT@/benches/jitter/psd.py @WAVE@ @ARGS@ --out @MEAS@
@RMWAVE@
.endc
.end
