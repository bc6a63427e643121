DCO DAC steps at the highest ring supply

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 20u
btrim0 trim0 0 v=v(vdd)*v(trimsel)
btrim1 trim1 0 v=v(vdd)*v(trimsel)
btrim2 trim2 0 v=v(vdd)*v(trimsel)
btrim3 trim3 0 v=v(vdd)*v(trimsel)
vtrimsel trimsel 0 1
xbias vdd vss ibias trim0 trim1 trim2 trim3 vbp vbc ilcm_bias

* code bits and their inverses through the kit inverters that drive the DAC in the IP
vcode code 0 16
bcode0 code0 0 v=v(vdd)*(floor(v(code)+0.5)-2*floor((v(code)+0.5)/2))
bcode1 code1 0 v=v(vdd)*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
bcode2 code2 0 v=v(vdd)*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
bcode3 code3 0 v=v(vdd)*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
bcode4 code4 0 v=v(vdd)*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
bcode5 code5 0 v=v(vdd)*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
bcode6 code6 0 v=v(vdd)*(floor((v(code)+0.5)/64)-2*floor((v(code)+0.5)/128))
bcode7 code7 0 v=v(vdd)*(floor((v(code)+0.5)/128)-2*floor((v(code)+0.5)/256))
xinv0 cb0 code0 vdd vss sg13g2_inv_1
xinv1 cb1 code1 vdd vss sg13g2_inv_1
xinv2 cb2 code2 vdd vss sg13g2_inv_1
xinv3 cb3 code3 vdd vss sg13g2_inv_1
xinv4 cb4 code4 vdd vss sg13g2_inv_1
xinv5 cb5 code5 vdd vss sg13g2_inv_1
xinv6 cb6 code6 vdd vss sg13g2_inv_1
xinv7 cb7 code7 vdd vss sg13g2_inv_1
xbuf0 cd0 cb0 vdd vss sg13g2_inv_1
xbuf1 cd1 cb1 vdd vss sg13g2_inv_1
xbuf2 cd2 cb2 vdd vss sg13g2_inv_1
xbuf3 cd3 cb3 vdd vss sg13g2_inv_1
xbuf4 cd4 cb4 vdd vss sg13g2_inv_1
xbuf5 cd5 cb5 vdd vss sg13g2_inv_1
xbuf6 cd6 cb6 vdd vss sg13g2_inv_1
xbuf7 cd7 cb7 vdd vss sg13g2_inv_1

* running core at code 239 for the highest ring supply
* Its code pins are tied off rather than shared, so the code sweep below leaves its operating point alone.
* The core's enable has a source of its own, so that its ring stops before the code sweep: a ring held at its
* DC point took gmin stepping at nearly every point of the sweep at -40 C. The core shares only gates with the
* DAC under test, so its state does not reach the swept current.
vlow low 0 0
vcoreoff coreoff 0 0
bencore encore 0 v=v(vdd)*(1-v(coreoff))
benbcore enbcore 0 v=v(vdd)*v(coreoff)
xcore vdd vss vbp vbc encore enbcore vdd vdd vdd vdd low vdd vdd vdd low low low low vdd low low low
+ low vringcore vringcore low rep cn0 cn1 cn2 cn3 cn4 dco_core
.ic v(cn0)=0 v(vringcore)={vdd-0.2}

* Hold vbp and vbc at the bias's own operating point through the code sweep
* The DAC draws no DC current from either, so a held bias reads the same currents. Left free, the bias fell to a
* second solution with vbp at 1.07 V at three codes of the sweep at ss, -40 C, TRIM 15, and Newton needed gmin
* stepping at nearly every code there (145 s a sample against 8 s at tt). The pins are 1 kS, and carry nothing
* until pin rises.
vpin pin 0 0
vpinbp pinbp 0 0
vpinbc pinbc 0 0
bpinbp vbp 0 i=v(pin)*1e3*(v(vbp)-v(pinbp))
bpinbc vbc 0 i=v(pin)*1e3*(v(vbc)-v(pinbc))

* DAC under test, output held
venb enb 0 0
ven en 0 {vdd}
vhold vring 0 0.9
xdac vdd vss vbp vbc en enb cd0 cd1 cd2 cd3 cd4 cd5 cd6 cd7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vring dco_dac

.control
* find the ring supply at code 239 and TRIM 15, averaged over ten ring periods
* The mean of vring settles within a few periods of the start, so a short run is enough: ten periods from the
* tenth read 1.0249 V at tt against 1.0278 V over twenty, and the steps moved by under 0.0003 points. At ss and
* -40 C the twentieth crossing came after 8 ns, so the run is 16 ns long.
tran 10p 16n
meas tran tstart when v(cn2)=v(cn3) rise=10
meas tran tstop when v(cn2)=v(cn3) rise=20
meas tran vringhigh avg v(vringcore) from=tstart to=tstop
echo ring supply at code 239 and TRIM 15: $&vringhigh V

* hold the DAC output there, and stop the core's ring
alter vhold dc = $&vringhigh
alter vcoreoff dc = 1

* the bias at TRIM 0, and at TRIM 15 reached from it through the trim switches' gate drive in steps of 0.05
* A fresh operating point at TRIM 15 fell to vbp near 1.07 V, or stopped at 0.69 or 0.81 V, in 16 of 30 samples at
* ss, -40 C; each step here starts from the one before, as the bias moves when TRIM changes in the IP.
alter vpin dc = 0
dc vtrimsel 0 1 0.05
* kept as variables, since each sweep below starts a plot of its own
let held = v(vbp)[0]
set bp_0 = $&held
let held = v(vbc)[0]
set bc_0 = $&held
let held = v(vbp)[20]
set bp_1 = $&held
let held = v(vbc)[20]
set bc_1 = $&held

* sweep codes 16 to 239 at TRIM 0 and TRIM 15
* Each step is taken from code c to c+1 and divided by the current at code c.
foreach trimsel 0 1
  alter vtrimsel dc = $trimsel
  if $trimsel = 0
    alter vpinbp dc = $bp_0
    alter vpinbc dc = $bc_0
    echo bias at TRIM select 0: vbp $bp_0 V, vbc $bc_0 V
  else
    alter vpinbp dc = $bp_1
    alter vpinbc dc = $bc_1
    echo bias at TRIM select 1: vbp $bp_1 V, vbc $bc_1 V
  end
  alter vpin dc = 1
  dc vcode 16 239 1
  let idac = i(vhold)
  let below = idac[0,222]
  let above = idac[1,223]
  let steppct = 100*(above-below)/below
  let max_step_pct = vecmax(steppct)
  let min_step_pct = vecmin(steppct)
  let icode16 = idac[0]
  let icode239 = idac[223]
  echo TRIM select $trimsel: $&icode16 A at code 16, $&icode239 A at code 239
  let step_127_lsb = (idac[112]-idac[111])/((icode239-icode16)/223)
  print max_step_pct
  print min_step_pct
  * One value a sample for the sigma row, taken at TRIM 0, where the unit current and its match are lowest
  if $trimsel = 0
    print step_127_lsb
  end
end
.endc

.end
