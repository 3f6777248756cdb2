* tb_tuning: vco_csr3 tuning curves, every coarse band, Vcont stepped over the control range.
* Bench only: Vdd, Vc and the band-bit sources are ideal sources (stimulus); Cload stands for
* the divider's input; Cw_* (if present) are the wiring estimate per ring node; the .ic kicks the
* ring off its metastable point (a bench stimulus, held during the operating point).
* The sweep (alter / tran / meas per band and Vcont) is written by blocks/vco_csr3/bench.tcl.
@MODEL_LINES@
.include @NETLIST@
.temp @TEMP@
Vdd vdd 0 @VDD@
Vc vcont 0 0.9
@BANDSRC@
Xdut vdd 0 vcont @BANDPINS@ out vco_csr3
Cload out 0 @CLOAD@
@CWIRE@
.ic v(xdut.n1)=0
.control
set noaskquit
* the supply the block sees (the spec row "supply"): one operating point
@SWEEP@
.endc
.end
