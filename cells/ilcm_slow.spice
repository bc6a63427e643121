* Slow-side detector

.subckt ilcm_slow vdd vss n0 inj inj_enb slow
* slow is high when node 0 is still high at the start of the injection pulse, which then advances a slow ring,
* held to the next pulse and low while injection is off. On the fast side node 0 has already fallen there.

* Read node 0 on VDD
* The ring's high level lies below VDD, so the NMOS wins against a PMOS that is partly on then, and a falling
* node 0 turns the PMOS on hard, so the read follows node 0's fall within a few ps.
xread_p zero n0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u       $ partly on with node 0 high at ff, -40 C
xread_n zero n0 vss vss sg13_lv_nmos w=1u l=0.13u         $ about 2 fF on node 0

* Sample on the rising switch gate
* A true single-phase flop, so slow holds as a charge between pulses, 10 ns at most. Its clock devices are
* small, because they load the switch gate and so the pulse.
xs1_pd s1_top zero vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs1_pc sample inj s1_top vdd sg13_lv_pmos w=0.4u l=0.13u
xs1_n sample zero vss vss sg13_lv_nmos w=0.4u l=0.13u
xs2_p hold inj vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xs2_nd hold sample s2_mid vss sg13_lv_nmos w=1u l=0.13u
xs2_nc s2_mid inj vss vss sg13_lv_nmos w=0.6u l=0.13u
xs3_p slow hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs3_nc slow inj s3_mid vss sg13_lv_nmos w=0.6u l=0.13u
xs3_nd s3_mid hold vss vss sg13_lv_nmos w=1u l=0.13u

* Clear while injection is off
xclear slow inj_enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* Wire loads
xw_zero zero vss cparasitic c=0.5f
xw_sample sample vss cparasitic c=0.5f
xw_hold hold vss cparasitic c=0.5f
xw_slow slow vss cparasitic c=2f
.ends ilcm_slow
