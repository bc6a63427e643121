DCO core DAC steps with the ring as its load

* Supply the bench
vdd vdd 0 {vdd}
vss vss 0 0

* Bias from the IP's reference devices on the bench
* The configuration holds the drawn core alone, so the trim mirrors are replaced by their currents. The input
* diode is 53 devices on 20 uA, and each branch has 88 fixed devices and 16*2^k for trim bit k, so a branch
* carries 20u*(88+16*TRIM)/53 (33.2 uA at TRIM 0, 123.8 uA at TRIM 15) into the same reference devices.
ivbp vbp vss 33.208u
xpr sr vbp vdd vdd sg13_lv_pmos w=4u l=5u m=384
xpcr vbp vbc sr vdd sg13_lv_pmos w=2u l=0.3u m=384
ivbc vbc vss 33.208u
xpc vbc vbc vdd vdd sg13_lv_pmos w=2u l=0.3u m=16
xcbp vdd vbp cap_cmim w=36u l=36u
xcbc vdd vbc cap_cmim w=36u l=36u

* Drive the code, and its inverse through the kit inverters as in the IP
vcode code 0 239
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

* Enable the core with injection off and measure its supply pin
* The DAC is the only load on the core's vdd pin. The replica runs from vring as in the IP, held still with
* start low, so the ring is the only load on vring that draws current.
vsense vdd vddcore 0
ven en 0 {vdd}
venb enb 0 0
vinj inj 0 0
vstart start 0 0
xcore vddcore vss vbp vbc en enb code0 code1 code2 code3 code4 code5 code6 code7
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 inj vring vring start rep n0 n1 n2 n3 n4 dco_core

.control
* Run the ring at code 239 and TRIM 15, for comparison with the operating points below
alter ivbp dc = 123.774u
alter ivbc dc = 123.774u
tran 10p 25n
meas tran tstart when v(n2)=v(n3) rise=10
meas tran tstop when v(n2)=v(n3) rise=30
meas tran vringrun avg v(vring) from=tstart to=tstop
meas tran idacrun avg i(vsense) from=tstart to=tstop
echo running ring at code 239 and TRIM 15: $&vringrun V, $&idacrun A

* Sweep codes 16 to 239 at TRIM 0 and TRIM 15
* Each step is taken from code c to c+1 and divided by the current at code c.
foreach trim 0 15
  let ireference = 20u*(88+16*$trim)/53
  alter ivbp dc = $&ireference
  alter ivbc dc = $&ireference
  dc vcode 16 239 1
  let idac = i(vsense)
  let vcore = v(vring)
  let below = idac[0,222]
  let above = idac[1,223]
  let steppct = 100*(above-below)/below
  let min_step_pct = vecmin(steppct)
  let max_step_pct = vecmax(steppct)
  let icode16 = idac[0]
  let icode239 = idac[223]
  let vcode16 = vcore[0]
  let vcode239 = vcore[223]
  echo TRIM $trim: $&icode16 A and $&vcode16 V at code 16, $&icode239 A and $&vcode239 V at code 239
  echo largest step $&max_step_pct %
  print min_step_pct
end
.endc

.end
