* tb_loop: @LOOP@ closed at transistor level: acquisition, a +5 % reference frequency step (19.05 -> 20 MHz),
* the locked record (spur, rms jitter, static phase error, power), then a reference phase step (bandwidth).
* Reference schedule (bench stimulus, ideal PWL source): @SCHEDULE@
* Bench only: Vdd, Vref and the band-bit sources are ideal; the band code is the one the VCO
* tuning bench found for 960 MHz at this corner (calibration's job, release 4); the .ic preset
* Vcont near the expected value and kick the ring off its metastable point (held during the operating point).
* Divider: @DIVNOTE@
* @SENSENOTE@
* Noise (bench elements, on throughout): trnoise current sources on the VCO's ring nodes by
* hierarchical name, sized from .noise of one stage (benches/jitter/noise_size.tcl): @SIZING@
* Seed fixed: same seed, same noise, same result (ngspice 45 seeds trnoise from its pid only:
* bench::seeded runs the deck with a pid set by this .option seed).
@MODEL_LINES@
.option seed=@NSEED@
@TRANOPT@
@INCLUDES@
.include @LOOPNET@
.temp @TEMP@
Vdd vdd 0 @VDD@
Vref ref 0 pwl(@REFPWL@)
@BANDSRC@
Xl vdd 0 ref @BANDPINS@ out fb vcont @LOOP@
@NOISE@.ic @ICS@
.save v(ref) v(fb) v(vcont) v(out) i(vdd)@SENSESAVE@
.control
set noaskquit
set num_threads=1
* no uic: the operating point, with the .ic values held, starts every block settled (the VCO's
* filtered bias, the pump's bias and reservoir); a uic start left them to settle over the record
tran @TSTEP@ @TSTOP@ 0 @TMAX@
meas tran iavg avg i(vdd) from=@TP0@ to=@TP1@
let p = -iavg*@VDD@
echo "power" $&p > @MEAS@
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata @WAVE@ v(ref) v(fb) v(vcont) v(out)@SENSEWR@
shell @PYTHON@ @ROOT@/benches/loops/analyse.py @WAVE@ @ARGS@ --out @MEAS@
shell @PYTHON@ @ROOT@/benches/jitter/jitter.py @WAVE@ @JARGS@ --out @MEAS@
* waves are large: deleted unless the bench ran with KEEP_WAVES=1
@RMWAVE@
.endc
.end
