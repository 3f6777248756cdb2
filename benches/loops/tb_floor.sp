* tb_floor: the spur pipeline's own floor. vco_csr3 + div48 (as in the loops) with Vcont held
* constant by an ideal source (bench stimulus): no reference, so any "sideband" the coherent
* FFT reports at k x f_out/48 is the method's leakage and numerical noise.
@MODEL_LINES@
@TRANOPT@
.include @VCONET@
.include @ROOT@/blocks/div48/div48.spice
.temp @TEMP@
Vdd vdd 0 @VDD@
Vc vcont 0 @VC0@
@BANDSRC@
Xvco vdd 0 vcont @BANDPINS@ out vco_csr3
Xdiv vdd 0 out fb fbb div48
.ic v(xvco.n1)=0
.save v(out) v(fb) v(vcont)
.control
set noaskquit
tran @TSTEP@ @TSTOP@ 0 @TMAX@ uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata @WAVE@ v(out) v(fb) v(vcont) v(out)
shell @PYTHON@ @ROOT@/benches/loops/analyse.py @WAVE@ --floor --vdd @VDD@ --fref1 20e6 --tstep 0 --tspur 0.1e-6 --tend @TSTOP@ --out @MEAS@
* waves are large: deleted unless the bench ran with KEEP_WAVES=1
@RMWAVE@
.endc
.end
