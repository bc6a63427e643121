* Ring to VDD level shifter

.subckt ilcm_level vdd vss vring in out

* Couple the ring node onto a self-biased inverter
* The input inverter biases its own gate through a long-channel pass gate, so the gate sits near the trip
* point whatever vring is, and a 0.6 to 1.0 V ring swing needs no DC shift. The pass gate is skewed toward
* its PMOS to lift the bias a little, which trades about 2% of duty cycle for a faster rising edge.
xcouple in gate cap_cmim w=5u l=5u                           $ about 37 fF, keeps three quarters of the ring swing
xbias_n gate vdd first vss sg13_lv_nmos w=0.15u l=4u         $ hundreds of kilohm, corner far under 0.5 GHz
xbias_p gate vss first vdd sg13_lv_pmos w=0.25u l=0.6u       $ stronger than xbias_n, sets the bias above the trip point

* Square up on VDD
* A biased inverter draws its crowbar current all the time, so it is footed by vring. While EN is low the ring
* pulls vring to ground, the foot opens and the gate and the first stage rise to VDD, leaving out low.
xfirst_p first gate vdd vdd sg13_lv_pmos w=2u l=0.13u        $ about 5 fF, near 6 fF on the ring node through xcouple
xfirst_n first gate foot vss sg13_lv_nmos w=1.3u l=0.13u     $ trip point near VDD/2
xfoot foot vring vss vss sg13_lv_nmos w=8u l=0.13u           $ six times xfirst_n, costs a few ps
xsecond_p out first vdd vdd sg13_lv_pmos w=2.4u l=0.13u      $ drives the buffer and divider inputs, about 10 fF
xsecond_n out first vss vss sg13_lv_nmos w=1.6u l=0.13u

* Wire loads
xw_gate gate vss cparasitic c=1f
xw_first first vss cparasitic c=1.5f
xw_foot foot vss cparasitic c=1f
.ends ilcm_level
