* tb_floor: the spur pipeline's own floor. vco_csr3 + div48 (as in the loops) with Vcont held
* constant by an ideal source (bench stimulus) at the loops' locked point (960 MHz), the ring nodes
* with the loops' wiring estimate: no reference, so any "sideband" the coherent
* FFT reports at k x f_out/48 is the method's leakage and numerical noise. The same record gives the
* jitter method's floor (TIE with no noise source: time step and edge interpolation only).
* Record: from 0.1 us (bias preset at its operating point, vdd too), as many reference periods as the
* loops' locked record, so both floors are measured over the record length they judge.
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
@WIRE@.ic v(xvco.n1)=0 @BIASIC@
.save v(out) v(fb) v(vcont)
.control
set noaskquit
tran @TSTEP@ @TSTOP@ 0 @TMAX@ uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata @WAVE@ v(out) v(fb) v(vcont) v(out)
shell @PYTHON@ @ROOT@/benches/loops/analyse.py @WAVE@ --floor --vdd @VDD@ --fref1 20e6 --tstep 0 --tspur 0.1e-6 --nspur @NSPUR@ --tend @TSTOP@ --out @MEAS@
* the jitter method's floor: the same edge timing and least-squares clock on the noiseless VCO + divider
shell @PYTHON@ @ROOT@/benches/jitter/jitter.py @WAVE@ --vdd @VDD@ --t0 0.1e-6 --t1 @TSTOP@ --col-out 1 --col-vc 3 --prefix tfloor_ --out @MEAS@
* waves are large: deleted unless the bench ran with KEEP_WAVES=1
@RMWAVE@
.endc
.end
