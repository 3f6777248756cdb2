* tb_pd: loop A's detector alone (xor_pd + nonoverlap + mssf), open loop: ideal 20 MHz reference and
* an ideal divider stand-in fb (50 % duty) that rises @DT@ s after the reference rises (the static
* phase error, rising edge to rising edge, as the loop bench measures it). Variant: @VARIANT@
* Bench elements: Vdd, Vref, Vfb (ideal PWL pulses, 100 ps edges), Cvc (the VCO's Vcont gate, ~20 fF).
* Vcont (C2) and VA (C1) start at @V0@ V.
@MODEL_LINES@
.include @ROOT@/blocks/xor_pd/xor_pd.spice
.include @ROOT@/blocks/nonoverlap/nonoverlap.spice
.include @MSSF@
.temp @TEMP@
Vdd vdd 0 @VDD@
Vref ref 0 pulse(0 @VDD@ 0 100p 100p 24.9n 50n)
Vfb fb 0 pulse(0 @VDD@ @DT@ 100p 100p 24.9n 50n)
@XOR@
Xno vdd 0 fb p1 p1b p2 p2b nonoverlap
Xf  vdd 0 xo p1 p1b p2 p2b vcont mssf
Cvc vcont 0 20f
.ic v(vcont)=@V0@ v(xf.va)=@V0@
.save v(ref) v(fb) v(xo) v(xf.va) v(vcont) v(p1) v(p1b) i(vdd)
.control
set noaskquit
set num_threads=1
tran 10p @TSTOP@ 0 10p uic
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata @WAVE@ v(ref) v(fb) v(xo) v(xf.va) v(vcont) v(p1) v(p1b)
.endc
.end
