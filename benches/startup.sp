ILCM start-up from EN at the lowest and highest DAC current
.include ../cells/ilcm_analog.spice

* Supply, bias and reference
vsupply vdd 0 {vdd}
iibias_low vdd ibias_low 20u
iibias_high vdd ibias_high 20u
rref refsrc ref 50
vref refsrc 0 pulse(0 {vdd} 2n 70p 70p 4.93n 10n)

* Raise EN at 20 ns; the controller's code follows EN
ren ensrc en 1k
ven ensrc 0 pwl(0 0 20n 0 20.07n {vdd})
rcode codesrc codeon 1k
vcode codesrc 0 pwl(0 0 20.3n 0 20.37n {vdd})
rhigh highsrc high 1k
vhigh highsrc 0 {vdd}

* Lowest current: TRIM 0, code 16
xlow vdd 0 ibias_low ref en 0 0 0 0 0 0 0 0 codeon 0 0 0 0 high
+ clk_low cnt_low vring_low l0 l1 l2 l3 l4 ilcm_analog
xload_low clk_low 0 cap_cmim w=5.77u l=5.77u

* Highest current: TRIM 15, code 239
xhigh vdd 0 ibias_high ref en high high high high codeon codeon codeon codeon 0 codeon codeon codeon 0 high
+ clk_high cnt_high vring_high h0 h1 h2 h3 h4 ilcm_analog
xload_high clk_high 0 cap_cmim w=5.77u l=5.77u

.tran 10p 130n
.control
run
let half = 0.5 * v(vdd)[0]
let full = 0.9 * v(vdd)[0]
meas tran ten when v(en)=$&half rise=1
meas tran tlow when v(clk_low)=$&full rise=1 td=20n
meas tran thigh when v(clk_high)=$&full rise=1 td=20n
let start_ns = (tlow - ten) * 1e9
print start_ns
let start_ns = (thigh - ten) * 1e9
print start_ns
.endc
.end
