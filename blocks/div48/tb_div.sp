* tb_div: div48 divides by exactly 48. Driven by @DRIVE_NAME@.
* Bench only: Vdd, Vddd (divider supply, separate so its power is measured alone), Vc, the
* band-bit sources and any pulse source are ideal stimulus; the .ic starts the ring.
@MODEL_LINES@
.include @ROOT@/blocks/vco_csr3/vco_csr3.spice
.include @NETLIST@
.temp @TEMP@
Vdd vdd 0 @VDD@
Vddd vddd 0 @VDD@
@DRIVE@
Xdiv vddd 0 ck out outb div48
Cout out 0 5f
Coutb outb 0 5f
.control
set noaskquit
tran 10p @TSTOP@ uic
meas tran tr2 when v(out)=@VMID@ rise=2
meas tran tr4 when v(out)=@VMID@ rise=4
let tout = tr4 - tr2
meas tran tin trig v(ck) val=@VMID@ td=$&tr2 rise=1 targ v(ck) val=@VMID@ td=$&tr2 rise=97
meas tran iavg avg i(vddd) from=$&tr2 to=$&tr4
meas tran tdh when v(out)=@VMID@ fall=1 td=$&tr2
let ratio = 48*tout/tin
let fin = 96/tin
let pdiv = -iavg*@VDD@
let duty = 2*(tdh - tr2)/tout
echo "ratio" $&ratio > @MEAS@
echo "fin" $&fin >> @MEAS@
echo "pdiv" $&pdiv >> @MEAS@
echo "duty" $&duty >> @MEAS@
.endc
.end
