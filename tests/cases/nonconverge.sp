* tests/cases: deliberately non-convergent deck (diode with n=0.001 and a fast ramp):
* the bench library must report it as FAIL, not read the partial measure it leaves.
.lib @MODELS@ @LIB@
.temp @TEMP@
V1 in 0 pwl(0 0 1n 1.8)
D1 in a dmod
D2 a 0 dmod
R1 a 0 1e3
.model dmod d(is=1e-30 n=0.001 rs=0)
.options itl1=2 itl2=2 itl4=2 gmin=0 reltol=1e-12 abstol=1e-20
.control
tran 1p 2n
meas tran va max v(a)
echo "va $&va" > @MEAS@
.endc
.end
