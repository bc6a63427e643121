* Slow-side detector

.subckt ilcm_slow vdd vss n4 inj inj_enb slow
* slow is high when node 4 is low at the start of the injection pulse, held to the next pulse and low while
* injection is off. Node 4 leads node 0 by a stage and the switch does not reach it for four stages, so it reads
* the ring's own phase. On the fast side node 0's next rise lies most of a pulse after the pulse start, so node 4 is
* still high there. A slow ring's node 0 has risen before the pulse, so node 4 is already low.

* Read node 4 on VDD
* The ring's high level lies below VDD, so the first PMOS is long and weak and the NMOS decides.
xread_p four_b n4 vdd vdd sg13_lv_pmos w=0.22u l=0.5u     $ barely on with node 4 high at ff, -40 C
xread_n four_b n4 vss vss sg13_lv_nmos w=0.5u l=0.13u     $ about 1 fF on node 4
xfour_p four four_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xfour_n four four_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* Sample on the rising switch gate
* A true single-phase flop, so slow holds as a charge between pulses, 10 ns at most.
xs1_pd s1_top four vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs1_pc sample inj s1_top vdd sg13_lv_pmos w=0.6u l=0.13u
xs1_n sample four vss vss sg13_lv_nmos w=0.4u l=0.13u
xs2_p hold inj vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs2_nd hold sample s2_mid vss sg13_lv_nmos w=0.6u l=0.13u
xs2_nc s2_mid inj vss vss sg13_lv_nmos w=0.6u l=0.13u
xs3_p slow hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs3_nc slow inj s3_mid vss sg13_lv_nmos w=0.6u l=0.13u
xs3_nd s3_mid hold vss vss sg13_lv_nmos w=0.6u l=0.13u

* Clear while injection is off
xclear slow inj_enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* Wire loads
xw_four_b four_b vss cparasitic c=0.5f
xw_four four vss cparasitic c=0.5f
xw_sample sample vss cparasitic c=0.5f
xw_hold hold vss cparasitic c=0.5f
xw_slow slow vss cparasitic c=2f
.ends ilcm_slow
