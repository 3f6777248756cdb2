* tb_bias_noise: the bias network of vco_csr3 (pb, nb) at its 960 MHz band and Vcont, loaded by the
* three ring stages (vco_stage from @VCONET@) whose inputs are held at the switching point and whose
* outputs are held at mid-rail (so the starvers carry current and load pb/nb with their gates, but the
* ring's own noise does not reach the bias nodes). The bias network lines are the VCO's own
* (@BIASNET@, cut by benches/jitter/noise_size.tcl).
* Bench only: Vdd, Vc, band-bit sources, Vin, Vout (ideal DC holds), and Ipb/Inb (AC only, 0 A DC)
* that measure Z(pb), Z(nb) and the pb -> nb transfer. .noise output v(pb), v(nb).
@MODEL_LINES@
.include @VCONET@
.include @BIASNET@
.temp @TEMP@
Vdd vdd 0 @VDD@
Vc vcont 0 @VC@ ac 1
@BANDSRC@
Xb vdd 0 vcont @BANDPINS@ pb nb vco_bias
Vin si 0 @VSW@
Vout so 0 @VMID@
X1 vdd 0 si so pb nb vco_stage
X2 vdd 0 si so pb nb vco_stage
X3 vdd 0 si so pb nb vco_stage
Ipb 0 pb dc 0 ac 0
Inb 0 nb dc 0 ac 0
.control
set noaskquit
set num_threads=1
option numdgt=12
op
let vpbx = v(pb)
let vnbx = v(nb)
echo "bvpb" $&vpbx >> @MEAS@
echo "bvnb" $&vnbx >> @MEAS@
@POINTS@
.endc
.end
