* tb_lock: @LOOP@ closed at transistor level from a preset start, reference at one constant
* frequency: @PURPOSE@
* Reference (bench stimulus, ideal PWL source): @SCHEDULE@
* Bench only: Vdd, Vref and the band-bit sources are ideal; band code @BAND@ is set by the bench.
* The .ic is the start state (a bench stimulus): Vcont and the loop filter's internal capacitor
* node(s) preset to @VINIT@ V, and one ring node kicked off the ring's metastable point.
* Divider: @DIVNOTE@
@MODEL_LINES@
@TRANOPT@
@INCLUDES@
.include @LOOPNET@
.temp @TEMP@
Vdd vdd 0 @VDD@
Vref ref 0 pwl(@REFPWL@)
@BANDSRC@
Xl vdd 0 ref @BANDPINS@ out fb vcont @LOOP@
.ic @ICS@
.save v(ref) v(fb) v(vcont) v(out) i(vdd)@SAVES@
.control
set noaskquit
set num_threads=1
tran @TSTEP@ @TSTOP@ 0 @TMAX@ uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata @WAVE@ v(ref) v(fb) v(vcont) v(out)@SAVES@
shell @PYTHON@ @ROOT@/benches/loops/analyse.py @WAVE@ @ARGS@ --out @MEAS@
@JSHELL@
* waves are large: deleted unless the bench ran with KEEP_WAVES=1
@RMWAVE@
.endc
.end
