* tb_sense: the detector's sense (issue 21). @LOOP@'s detector and filter alone, open loop: the loop's own
* instance lines without the VCO and the divider, one copy per variant (@VARIANTS@), side by side on
* the same stimuli, each with its own Vcont node (vcont_<variant>).
* Bench stimuli (ideal sources, not part of the design): Vdd; Vref, the 20 MHz reference; Vfb / Vfbb, the
* divider's output fb and its complement fbb (50 % duty, 100 ps edges), rising dt after the reference
* (negative: before it): @SEGMENTS@.
* Cvc_<variant>: the VCO's Vcont gate (~20 fF), a bench load.
* The filter's nodes start at @V0@ V; Vcont is sampled once a period, 0.5 ns before the earliest rising edge of any period.
@MODEL_LINES@
@INCLUDES@
.temp @TEMP@
@DUTS@
Vdd vdd 0 @VDD@
Vref ref 0 pulse(0 @VDD@ @TREF0@ 100p 100p 24.9n 50n)
Vfb  fb  0 pwl(@FB_PWL@)
Vfbb fbb 0 pwl(@FBB_PWL@)
@INSTANCES@
.ic @IC@
.save @SAVE@
.control
set noaskquit
tran @TSTEP@ @TSTOP@
@MEAS_LINES@
.endc
.end
