* tb_free: vco_csr3 free running at its 960 MHz Vcont with ring-stage noise (issue 6): accumulated
* jitter against delay over a @TREC_US@ us record (expected to grow as sqrt(delay) for white noise).
* Bench elements: Vdd, Vcont (ideal DC, the tuning curve's 960 MHz value), band bits, the load
* capacitor on out (divider input estimate), and the trnoise current sources on the ring nodes
* (hierarchical names xv.n1 ..: each stage's own noise, one independent source per ring node) and
* on the bias nodes (xv.pb, xv.nb: ONE source per node, common to the three stages), sized from
* .noise by noise_size.tcl:
* @SIZING@
@MODEL_LINES@
.option seed=@NSEED@
.include @VCONET@
.temp @TEMP@
Vdd vdd 0 @VDD@
Vc vcont 0 @VC@
@BANDSRC@
Xv vdd 0 vcont @BANDPINS@ out vco_csr3
Cl out 0 5f
@NOISESRC@
* the .ic is held during the operating point (no uic): the bias network, with its filter, starts settled
.ic v(xv.n1)=0
.save v(out) i(vdd)
.control
set noaskquit
set num_threads=1
tran 10p @TSTOP@
meas tran iavg avg i(vdd) from=@TREC0@ to=@TSTOP@
let p = -iavg*@VDD@
echo "power" $&p > @MEAS@
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata @WAVE@ v(out)
shell @PYTHON@ @ROOT@/benches/jitter/jitter.py @WAVE@ @ARGS@ --out @MEAS@
@RMWAVE@
.endc
.end
