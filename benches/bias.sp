DAC current settling after a TRIM change and after 64 units switch on

* Supply and bias
vsupply vdd 0 {vdd}
iibias vdd ibias 20u

* TRIM falls from 15 to 0 at 10 ns, as it may just before RST_N is released
rtrim trimsrc trim 1k
vtrim trimsrc 0 pwl(0 {vdd} 10n {vdd} 10.07n 0)
xbias vdd 0 ibias trim trim trim trim vbp vbc ilcm_bias

* Code 128, then 192 at 3.2 us, through the kit inverters that drive cb in the IP
rcode6 code6src code6 1k
vcode6 code6src 0 pwl(0 0 3.2u 0 3.20007u {vdd})
rhigh highsrc high 1k
vhigh highsrc 0 {vdd}
xinv6 cb6 code6 vdd 0 sg13g2_inv_1
xinv7 cb7 high vdd 0 sg13g2_inv_1
xdac vdd vbp vbc 0 vdd vdd vdd vdd vdd vdd cb6 cb7 vring dco_dac

* Copy that sat at TRIM 0 and code 128 all along
iibias_ref vdd ibias_ref 20u
xbias_ref vdd 0 ibias_ref 0 0 0 0 vbp_ref vbc_ref ilcm_bias
xinv6_ref cb6_ref 0 vdd 0 sg13g2_inv_1
xdac_ref vdd vbp_ref vbc_ref 0 vdd vdd vdd vdd vdd vdd cb6_ref cb7 vring_ref dco_dac

* Ring supply held near its mid-range value
vring vring 0 0.8
vring_ref vring_ref 0 0.8

.tran 1n 9u
* The first count window opens 262 REF cycles after release. A later one opens 48 cycles after the code changes and
* counts for 256 cycles, so its error is the mean over that span.
.meas tran itrim find i(vring) at=2.63u
.meas tran itrimref find i(vring_ref) at=2.63u
.meas tran icode avg i(vring) from=3.68u to=6.24u
.meas tran icodeend avg i(vring) from=8.5u to=8.99u
.meas tran settle_error_pct param='100*abs(itrim/itrimref-1)'
.meas tran switch_error_pct param='100*abs(icode/icodeend-1)'
.end
