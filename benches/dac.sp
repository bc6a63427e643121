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
vlow low 0 0
xcore vdd vss vbp vbc vdd low vdd vdd vdd vdd low vdd vdd vdd low low low low vdd low low low
+ low vringcore vringcore low rep cn0 cn1 cn2 cn3 cn4 dco_core
.ic v(cn0)=0 v(vringcore)={vdd-0.2}

* DAC under test, output held
venb enb 0 0
ven en 0 {vdd}
vhold vring 0 0.9
xdac vdd vss vbp vbc en enb cd0 cd1 cd2 cd3 cd4 cd5 cd6 cd7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vring dco_dac

.control
* find the ring supply at code 239 and TRIM 15, averaged over ten ring periods
* The mean of vring settles within a few periods of the start, so a short run is enough: ten periods from the
* tenth read 1.0249 V at tt against 1.0278 V over twenty, and the steps moved by under 0.0003 points.
tran 10p 8n
meas tran tstart when v(cn2)=v(cn3) rise=10
meas tran tstop when v(cn2)=v(cn3) rise=20
meas tran vringhigh avg v(vringcore) from=tstart to=tstop
echo ring supply at code 239 and TRIM 15: $&vringhigh V

* hold the DAC output there
alter vhold dc = $&vringhigh

* sweep codes 16 to 239 at TRIM 0 and TRIM 15
* Each step is taken from code c to c+1 and divided by the current at code c.
foreach trimsel 0 1
  alter vtrimsel dc = $trimsel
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
