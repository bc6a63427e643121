Pulse generator charge drawn from the ring supply

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 20u
vtrim3 trim3 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
xbias vdd vss ibias low low low trim3 vbp vbc ilcm_bias

* DCO core at TRIM 8 and code 128, its replica chain on a meter of its own
xcore vdd vss vbp vbc high low low low low low low low low high high high high high high high high low
+ inj vring vrep start rep n0 n1 n2 n3 n4 dco_core
vmeter vring vrep 0

* pulse generator and detector with injection on, level shifter on node 2
vref refsrc 0 pulse(0 {vdd} 2n 70p 70p 4.93n 10n)
rref refsrc ref 100
xpulse vdd vss ref low start rep inj ilcm_pulse
xslow vdd vss n0 inj low slow ilcm_slow
xlevel vdd vss vring n2 clk ilcm_level
xw_clk clk vss cparasitic c=10f
xw_start start vss cparasitic c=2f
xw_rep rep vss cparasitic c=1f
xw_inj inj vss cparasitic c=2f

* start the ring on a running pattern
.ic v(n0)=0 v(n1)={vdd-0.3} v(n2)=0 v(n3)={vdd-0.3} v(n4)={vdd/2-0.15} v(vring)={vdd-0.3}

.control
tran 10p 64n
* charge over one reference period, after the ring supply has settled
meas tran qrep integ i(vmeter) from=42n to=52n
let vring_charge_fc = 1e15*qrep
print vring_charge_fc
meas tran vring_mean avg v(vring) from=42n to=52n
echo ring supply $&vring_mean V
.endc
.end
