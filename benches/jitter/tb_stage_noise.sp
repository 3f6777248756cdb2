* tb_stage_noise: one ring stage of vco_csr3 (stage 1: n3 -> n1) at its operating point, tt, 960 MHz bias.
* The stage, its starved sources, the bias network (Vcont leg, base and band legs, mirrors) and the
* real load of n1 (stage-2 inverter gates, the dummy buffer inverter) are the VCO's own device lines,
* cut from @VCONET@ by noise_size.tcl (see @STAGENET@).
* Bench only: Vdd, Vin (the stage input, held at DC), Vcont, band-bit sources, the terminating
* source Vterm and the noiseless resistor Rterm (noisy=0) that holds n1 at its own DC point
* (zero DC current through it) so that .noise reads the stage's output noise current as a voltage,
* and Iac (AC only, 0 A DC) that measures the node impedance Z.  S_i(f) = onoise(f)^2 / |Z(f)|^2.
@MODEL_LINES@
.include @STAGENET@
.temp @TEMP@
Vdd vdd 0 @VDD@
Vc vcont 0 @VC@
@BANDSRC@
Vin n3 0 0.9 ac 1
Xs vdd 0 vcont @BANDPINS@ n3 n1 vco_stage
Rterm n1 nt @RTERM@ noisy=0
Vterm nt 0 0.9
Iac 0 n1 dc 0 ac 0
.control
set noaskquit
set num_threads=1
option numdgt=12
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
