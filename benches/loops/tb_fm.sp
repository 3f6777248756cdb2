* tb_fm: the VCO's fine-path gain at the reference harmonics (the spur cross-check's KVCO at k fREF).
* vco_csr3 alone at the loops' band with the tuning bench's output load (the curves the DC slope comes
* from), Vcont = the 960 MHz point + small tones (ideal bench sources in series, bench stimulus): @TONES@
* No noise source. The gain at each tone is read from the VCO's output edges (analyse.py --fm: least
* squares of the edge times), from 0.1 us (bias preset at its operating point, vdd too).
@MODEL_LINES@
@TRANOPT@
.include @VCONET@
.temp @TEMP@
Vdd vdd 0 @VDD@
@VCSRC@
@BANDSRC@
Xvco vdd 0 vcont @BANDPINS@ out vco_csr3
Cload out 0 @CLOAD@
@WIRE@.ic v(xvco.n1)=0 @BIASIC@
.save v(out) v(vcont)
.control
set noaskquit
tran @TSTEP@ @TSTOP@ 0 @TMAX@ uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata @WAVE@ v(out) v(vcont)
shell @PYTHON@ @ROOT@/benches/loops/analyse.py @WAVE@ --vdd @VDD@ --fref1 20e6 --tspur 0.1e-6 --tend @TSTOP@ --fm @FM@ --out @MEAS@
* waves are large: deleted unless the bench ran with KEEP_WAVES=1
@RMWAVE@
.endc
.end
