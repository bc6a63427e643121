Pulse width against the DCO ring
* Run from a folder holding the kit's .spiceinit, with the corner's model header included after the title.
* Set iring to place the ring near 0.8 or 1.6 GHz.

.param iring=100u
.include ../../cells/ilcm_pulse.spice
.include ../../cells/dco_ring.spice
.include ../../cells/ilcm_level.spice

* Supply
vdd vdd 0 {vdd}
vss vss 0 0

* The DCO ring on a current-fed vring, with the loads that its nodes carry in the IP
iring 0 vring {iring}
xring vring vss vss n0 n1 n2 n3 n4 dco_ring
xlevel vdd vss vring n2 clk ilcm_level
xw_clk clk vss cparasitic c=10f
xninj_load n0 vss vss vss sg13_lv_nmos w=6u l=0.13u   $ drain of the injection switch, held off
xpdum dummy n4 vring vring sg13_lv_pmos w=0.5u l=0.13u
xwdum dummy vss cparasitic c=2f

* Reference through 100 ohm, 70 ps edges
vref refsrc 0 pulse(0 {vdd} 2n 70p 70p 4.93n 10n)
rref refsrc ref 100
xref_load ref vss cparasitic c=5f

* Injection enable toggled on a REF falling edge
venb enbsrc 0 pwl(0 0 27n 0 27.07n {vdd})
renb enbsrc inj_en 100
xenb inj_enb inj_en vdd vss sg13g2_inv_1

* Pulse generator loaded by switch-sized gates
vpulse_meter vring vring_pulse 0
xpulse vdd vss vring_pulse ref inj_enb inj injd ilcm_pulse
xsw vss inj vss vss sg13_lv_nmos w=6u l=0.13u
xswd dummy injd vss vss sg13_lv_nmos w=6u l=0.13u
xw_inj inj vss cparasitic c=2f
xw_injd injd vss cparasitic c=2f

.ic v(vring)=0.8 v(n0)=0 v(n1)=0.8
.tran 2p 45n
.save v(vring) v(n0) v(ref) v(inj) v(injd) v(inj_enb) i(vdd) i(iring) i(vpulse_meter)

.control
set noprintop
run
meas tran vring avg v(vring) from=30n to=45n
let half = vring/2
meas tran t0 when v(n0)=$&half rise=1 from=30n
meas tran t1 when v(n0)=$&half rise=6 from=30n
let period = (t1 - t0)/5
print period
let fring = 1/period
print fring
meas tran pulse_rise when v(injd)=$&half rise=1 from=10n
meas tran pulse_fall when v(injd)=$&half fall=1 from=10n
let width_search = pulse_fall - pulse_rise
meas tran inj_rise when v(inj)=$&half rise=1 from=30n
meas tran inj_fall when v(inj)=$&half fall=1 from=30n
let width = inj_fall - inj_rise
let share = width/period
print width_search width share
meas tran stray_inj max v(inj) from=0 to=20n
meas tran stray_injd max v(injd) from=30n to=45n
meas tran i_pulse avg i(vpulse_meter) from=30n to=40n
.endc
.end
