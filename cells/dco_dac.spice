* DCO current DAC

.subckt dco_dac vdd vss vbp vbc enb cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vring

* base, 384 units
* The base takes no part in any step, so its sources share one instance and one mismatch draw.
xsb src_b vbp vdd vdd sg13_lv_pmos w=4u l=5u m=384 ; 20 um2, 1.5% unit sigma at TRIM 0 and -40 C, vdsat near 0.13 V at tt
xcb vring cg_b src_b vdd sg13_lv_pmos w=4u l=0.3u m=384 ; wide and short, saturates near 0.11 V at 0.5 uA

* base cascode gate, off while disabled
xenp en enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static logic, minimum size
xenn en enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xgbp cg_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; turns the cascodes off in a few ns
xgbn cg_b en vbc vss sg13_lv_nmos w=10u l=0.13u ; passes a low vbc (ss, high trim), wide because it is barely on there
xgbt cg_b enb vbc vdd sg13_lv_pmos w=10u l=0.13u ; passes a high vbc (tt, low trim), where xgbn has no drive left

* binary bits
* A bit is switched by its cascodes' gate, which the driver takes to vbc (on) or to VDD (off), so no switch
* stands in series with the current. vbc reaches 0.8 V at tt and low trim, where an NMOS alone, with its body at
* ground, no longer passes it, so the gate reaches vbc through a CMOS pair. The kit draws width and length errors
* once per instance, so every group of 16 sources is an instance of its own. Cascode errors barely move a bit's
* current, so each bit has one cascode instance.

* bit 7, 8 groups of 16
xs7a src_7 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16 ; the base's unit, one instance a group
xs7b src_7 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xs7c src_7 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xs7d src_7 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xs7e src_7 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xs7f src_7 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xs7g src_7 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xs7h src_7 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xc7 vring cg_7 src_7 vdd sg13_lv_pmos w=4u l=0.3u m=128 ; the base's cascode
xo7a on_7a enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; NOR of cb7 and enb, static, minimum size
xo7b on_7 cb7 on_7a vdd sg13_lv_pmos w=0.3u l=0.13u
xo7c on_7 cb7 vss vss sg13_lv_nmos w=0.3u l=0.13u
xo7d on_7 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xg7p cg_7 on_7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; gate to VDD, bit off in a few ns
xg7n cg_7 on_7 vbc vss sg13_lv_nmos w=10u l=0.13u ; as xgbn, pass widths follow the cascode gate load
xf7p off_7 on_7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; inverse of on_7 for the PMOS pass
xf7n off_7 on_7 vss vss sg13_lv_nmos w=0.3u l=0.13u
xg7t cg_7 off_7 vbc vdd sg13_lv_pmos w=10u l=0.13u ; as xgbt

* bit 6, 4 groups of 16
xs6a src_6 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xs6b src_6 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xs6c src_6 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xs6d src_6 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xc6 vring cg_6 src_6 vdd sg13_lv_pmos w=4u l=0.3u m=64
xo6a on_6a enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xo6b on_6 cb6 on_6a vdd sg13_lv_pmos w=0.3u l=0.13u
xo6c on_6 cb6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xo6d on_6 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xg6p cg_6 on_6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg6n cg_6 on_6 vbc vss sg13_lv_nmos w=10u l=0.13u
xf6p off_6 on_6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xf6n off_6 on_6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xg6t cg_6 off_6 vbc vdd sg13_lv_pmos w=10u l=0.13u

* bit 5, 2 groups of 16
xs5a src_5 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xs5b src_5 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xc5 vring cg_5 src_5 vdd sg13_lv_pmos w=4u l=0.3u m=32
xo5a on_5a enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xo5b on_5 cb5 on_5a vdd sg13_lv_pmos w=0.3u l=0.13u
xo5c on_5 cb5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xo5d on_5 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xg5p cg_5 on_5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg5n cg_5 on_5 vbc vss sg13_lv_nmos w=4u l=0.13u
xf5p off_5 on_5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xf5n off_5 on_5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xg5t cg_5 off_5 vbc vdd sg13_lv_pmos w=4u l=0.13u

* bit 4
xs4 src_4 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xc4 vring cg_4 src_4 vdd sg13_lv_pmos w=4u l=0.3u m=16
xo4a on_4a enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xo4b on_4 cb4 on_4a vdd sg13_lv_pmos w=0.3u l=0.13u
xo4c on_4 cb4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xo4d on_4 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xg4p cg_4 on_4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg4n cg_4 on_4 vbc vss sg13_lv_nmos w=4u l=0.13u
xf4p off_4 on_4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xf4n off_4 on_4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xg4t cg_4 off_4 vbc vdd sg13_lv_pmos w=4u l=0.13u

* bit 3
xs3 src_3 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=8
xc3 vring cg_3 src_3 vdd sg13_lv_pmos w=4u l=0.3u m=8
xo3a on_3a enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xo3b on_3 cb3 on_3a vdd sg13_lv_pmos w=0.3u l=0.13u
xo3c on_3 cb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xo3d on_3 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xg3p cg_3 on_3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg3n cg_3 on_3 vbc vss sg13_lv_nmos w=1u l=0.13u
xf3p off_3 on_3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xf3n off_3 on_3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xg3t cg_3 off_3 vbc vdd sg13_lv_pmos w=1u l=0.13u

* bit 2
xs2 src_2 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=4
xc2 vring cg_2 src_2 vdd sg13_lv_pmos w=4u l=0.3u m=4
xo2a on_2a enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xo2b on_2 cb2 on_2a vdd sg13_lv_pmos w=0.3u l=0.13u
xo2c on_2 cb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xo2d on_2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xg2p cg_2 on_2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg2n cg_2 on_2 vbc vss sg13_lv_nmos w=1u l=0.13u
xf2p off_2 on_2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xf2n off_2 on_2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xg2t cg_2 off_2 vbc vdd sg13_lv_pmos w=1u l=0.13u

* bit 1
xs1 src_1 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=2
xc1 vring cg_1 src_1 vdd sg13_lv_pmos w=4u l=0.3u m=2
xo1a on_1a enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xo1b on_1 cb1 on_1a vdd sg13_lv_pmos w=0.3u l=0.13u
xo1c on_1 cb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xo1d on_1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xg1p cg_1 on_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg1n cg_1 on_1 vbc vss sg13_lv_nmos w=1u l=0.13u
xf1p off_1 on_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xf1n off_1 on_1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xg1t cg_1 off_1 vbc vdd sg13_lv_pmos w=1u l=0.13u

* bit 0
xs0 src_0 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=1
xc0 vring cg_0 src_0 vdd sg13_lv_pmos w=4u l=0.3u m=1
xo0a on_0a enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xo0b on_0 cb0 on_0a vdd sg13_lv_pmos w=0.3u l=0.13u
xo0c on_0 cb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xo0d on_0 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xg0p cg_0 on_0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg0n cg_0 on_0 vbc vss sg13_lv_nmos w=1u l=0.13u
xf0p off_0 on_0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xf0n off_0 on_0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xg0t cg_0 off_0 vbc vdd sg13_lv_pmos w=1u l=0.13u

.ends dco_dac
