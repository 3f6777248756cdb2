* tb_tuning: vco_csr3 tuning curves, every coarse band, Vcont stepped over the control range.
* Bench only: Vdd, Vc and the band-bit sources are ideal sources (stimulus), Cload stands for
* the divider's input (measured by the divider bench), the .ic kicks the ring off its
* metastable point (a bench stimulus, not part of the block).
@MODEL_LINES@
.include @NETLIST@
.temp @TEMP@
Vdd vdd 0 @VDD@
Vc vcont 0 0.9
Vb1 b1 0 0
Vb0 b0 0 0
Xdut vdd 0 vcont b1 b0 out vco_csr3
Cload out 0 @CLOAD@
.ic @IC_NODE@=0
.control
set noaskquit
foreach b1 0 1
  let vb = $b1 * @VDD@
  alter vb1 dc=$&vb
  foreach b0 0 1
    let vb = $b0 * @VDD@
    alter vb0 dc=$&vb
    foreach vc @VCONTS@
      alter vc dc=$vc
      tran 10p @TSTOP@ uic
      * 20 periods after the ring has settled
      meas tran t20 trig v(out) val=@VMID@ rise=@NSKIP@ targ v(out) val=@VMID@ rise=@NEND@
      meas tran iavg avg i(vdd) from=@TFROM@ to=@TSTOP@
      let f = @NPER@/t20
      let p = -iavg*@VDD@
      echo "f b $b1 $b0 v $vc" $&f >> @MEAS@
      echo "p b $b1 $b0 v $vc" $&p >> @MEAS@
      destroy all
    end
  end
end
.endc
.end
