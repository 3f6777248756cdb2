* tb_stage_noise: one ring stage of vco_csr3 (stage XS1: n3 -> n1) at its operating point, 960 MHz bias.
* The stage (vco_stage from @VCONET@) and the real load of n1 (stage XS2's inverter gates, the
* dummy buffer inverter) are the VCO's own lines, cut by noise_size.tcl (see @STAGENET@).
* The bias nodes pb and nb are held by ideal sources (Vpb, Vnb) at the values the VCO's own bias
* network gives at this band and Vcont (operating point of a full copy, Xv, on its own supply):
* .noise of n1 is then the stage's own noise; the bias noise is sized apart (tb_bias_noise).
* Bench only: Vdd, Vddv, Vin (the stage input, held at DC), Vcont, band-bit sources, Vpb, Vnb,
* the terminating source Vterm and the noiseless resistor Rterm (noisy=0) that holds n1 at its own
* DC point (zero DC current through it) so that .noise reads the stage's output noise current as a
* voltage, and Iac (AC only, 0 A DC) that measures the node impedance Z.  S_i(f) = onoise(f)^2 / |Z(f)|^2.
@MODEL_LINES@
.include @VCONET@
.include @STAGENET@
.temp @TEMP@
Vdd vdd 0 @VDD@
Vddv vddv 0 @VDD@
Vc vcont 0 @VC@
@BANDSRC@
Xv vddv 0 vcont @BANDPINS@ vout vco_csr3
Vpb pb 0 1
Vnb nb 0 0.5
Vin n3 0 0.9 ac 1
Xs vdd 0 n3 n1 pb nb vco_stage_load
Rterm n1 nt @RTERM@ noisy=0
Vterm nt 0 0.9
Iac 0 n1 dc 0 ac 0
.control
set noaskquit
set num_threads=1
option numdgt=12
* bias nodes from the VCO's own bias network (full copy at its DC operating point)
op
let vpbx = v(xv.pb)
let vnbx = v(xv.nb)
echo "vpb" $&vpbx >> @MEAS@
echo "vnb" $&vnbx >> @MEAS@
set vpbv = $&vpbx
set vnbv = $&vnbx
alter vpb dc=$vpbv
alter vnb dc=$vnbv
destroy all
* unloaded transfer: switching point (output = Vdd/2)
alter rterm 1e12
dc vin 0 @VDD@ 1m
meas dc vsw find v(n3) when v(n1)=@VMID@
let vhi = v(n1)[0]
let vlo = v(n1)[length(v(n1))-1]
echo "vsw" $&vsw >> @MEAS@
set vswv = $&vsw
set vhiv = $&vhi
set vlov = $&vlo
alter rterm @RTERM@
@POINTS@
.endc
.end
