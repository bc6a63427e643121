DAC current settling after a TRIM change and after 64 units switch on

* Every DAC drives its own running ring, so vring and its steps load the cascodes as in the IP. Each core has its
* own supply, whose current is the DAC current. The N = 16 trim is the one that the headroom bench finds at the
* corner of each supply (TRIM 9 at tt, 15 at both ss corners, 7 at ff_cold).
.param trim16={vdd > 1.25 ? 7 : (vdd > 1.15 ? 9 : 15)}
.param ring_start={min(0.9, vdd-0.25)}
.param settled=0 run_trim=1 run_code=1

* supply and bias
vsupply vdd 0 {vdd}
iibias_trim vdd ibias_trim 20u
iibias_code vdd ibias_code 20u
vcore_trim vdd_trim 0 {vdd}
vcore_code vdd_code 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
ven_trim en_trim 0 {run_trim ? vdd : 0}
venb_trim enb_trim 0 {run_trim ? 0 : vdd}
ven_code en_code 0 {run_code ? vdd : 0}
venb_code enb_code 0 {run_code ? 0 : vdd}

* TRIM falls from 15 to 0 at 10 ns, as it may just before RST_N is released
rtrim trimsrc trim 1k
vtrim trimsrc 0 pwl(0 {settled ? 0 : vdd} 10n {settled ? 0 : vdd} 10.07n 0)
xbias_trim vdd 0 ibias_trim trim trim trim trim vbp_trim vbc_trim ilcm_bias

* code 128 on a core whose supply reads the DAC current
* Bit 7 follows EN, as the controller holds the code at 0 while EN is low.
xcore_trim vdd_trim 0 vbp_trim vbc_trim en_trim enb_trim low low low low low low low en_trim
+ high high high high high high high enb_trim low low vring_trim well_trim t0 t1 t2 t3 t4 dco_core

* at the N = 16 trim, code 128 and then 192 from 100 ns, through the kit inverters that drive cb in the IP
rt0 t0src tr0 1k
vt0 t0src 0 {vdd*(floor(trim16/1)-2*floor(trim16/2))}
rt1 t1src tr1 1k
vt1 t1src 0 {vdd*(floor(trim16/2)-2*floor(trim16/4))}
rt2 t2src tr2 1k
vt2 t2src 0 {vdd*(floor(trim16/4)-2*floor(trim16/8))}
rt3 t3src tr3 1k
vt3 t3src 0 {vdd*(floor(trim16/8)-2*floor(trim16/16))}
xbias_code vdd 0 ibias_code tr0 tr1 tr2 tr3 vbp_code vbc_code ilcm_bias
rcode6 code6src code6 1k
vcode6 code6src 0 pwl(0 {run_code*settled*vdd} 100n {run_code*settled*vdd} 100.07n {run_code*vdd})
xinv6 cb6 code6 vdd 0 sg13g2_inv_1
xcore_code vdd_code 0 vbp_code vbc_code en_code enb_code low low low low low low code6 en_code
+ high high high high high high cb6 enb_code low low vring_code well_code c0 c1 c2 c3 c4 dco_core

* start both rings on a running pattern
.ic v(vring_trim)={ring_start} v(t0)=0 v(t1)={ring_start} v(t2)=0 v(t3)={ring_start} v(t4)={ring_start/2}
+ v(vring_code)={ring_start} v(c0)=0 v(c1)={ring_start} v(c2)=0 v(c3)={ring_start} v(c4)={ring_start/2}

.save v(vring_trim) v(vring_code) i(vcore_trim) i(vcore_code)

.control
set noprintop

* One core runs at a time while the other is disabled, so each run steps with one ring only.

* settled currents, with TRIM 0 and code 192 applied from the start
alterparam settled=1
alterparam run_code=0
reset
tran 1n 300n
meas tran itrimref avg i(vcore_trim) from=150n to=300n
set itrim_settled = "$&itrimref"
alterparam run_trim=0
alterparam run_code=1
reset
tran 1n 300n
meas tran icoderef avg i(vcore_code) from=150n to=300n
meas tran vringref avg v(vring_code) from=150n to=300n
set icode_settled = "$&icoderef"
set vring_settled = "$&vringref"

* the changes themselves
* The first count window opens 262 REF cycles after release. A later one opens 48 cycles after the code changes and
* counts for 256 cycles, so its error is the mean over that span.
alterparam settled=0
alterparam run_trim=1
alterparam run_code=0
reset
tran 1n 2.65u
meas tran itrim avg i(vcore_trim) from=2.63u to=2.64u
set itrim_moved = "$&itrim"
alterparam run_trim=0
alterparam run_code=1
reset
tran 1n 3.15u
meas tran icode avg i(vcore_code) from=0.58u to=3.14u
* Each run leaves its measures in its own plot, so the earlier ones come back through variables.
let settle_error_pct = 100*abs(($itrim_moved)/($itrim_settled) - 1)
let switch_error_pct = 100*abs(icode/($icode_settled) - 1)
echo ring supply at the N = 16 trim and code 192: $vring_settled V
print settle_error_pct
print switch_error_pct
.endc
.end
