* tb_jitter: @LOOP@ locked at 960 MHz with ring-stage noise (issue 6): rms absolute jitter (TIE) and
* period jitter over a @TREC_US@ us record after lock, supply power over the same record.
* Bench elements (ideal, not part of any block): Vdd, the clean constant 20 MHz reference (PULSE,
* no schedule, no step), the band-bit sources, and the trnoise current sources In1..In3 attached
* to the VCO instance's ring nodes by hierarchical name (xl.xvco.n1 ..): each is the output noise
* current of one stage at its switching point, sized from .noise by noise_size.tcl:
* @SIZING@
* The .ic presets Vcont (and the filter node) at the VCO's 960 MHz value and kicks the ring.
* Seed fixed: same seed, same noise, same result (ngspice 45 seeds trnoise from its pid only:
* bench::seeded runs the deck with a pid set by this .option seed).
@MODEL_LINES@
.option seed=@NSEED@
@INCLUDES@
.include @LOOPNET@
.temp @TEMP@
Vdd vdd 0 @VDD@
Vref ref 0 pulse(0 @VDD@ 10n 100p 100p @TREFH@ @TREF@)
@BANDSRC@
Xl vdd 0 ref @BANDPINS@ out fb vcont @LOOP@
@NOISESRC@
.ic @ICS@
.save v(ref) v(fb) v(vcont) v(out) i(vdd)
.control
set noaskquit
set num_threads=1
tran 10p @TSTOP@ uic
meas tran iavg avg i(vdd) from=@TREC0@ to=@TSTOP@
let p = -iavg*@VDD@
echo "power" $&p > @MEAS@
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata @WAVE@ v(out) v(vcont) v(fb) v(ref)
shell @PYTHON@ @ROOT@/benches/jitter/jitter.py @WAVE@ @ARGS@ --out @MEAS@
@RMWAVE@
.endc
.end
