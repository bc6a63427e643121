* DCO current DAC

.subckt dco_dac vdd vss vbp vbc en enb code0 code1 code2 code3 code4 code5 code6 code7
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vring

* base, 384 units
* The base takes no part in any step, so its sources share one instance and one mismatch draw.
xsb src_b vbp vdd vdd sg13_lv_pmos w=4u l=5u m=384 ; 20 um2, 1.5% unit sigma at TRIM 0 and -40 C, vdsat near 0.13 V at tt
xcb vring cg_b src_b vdd sg13_lv_pmos w=2u l=0.3u m=384 ; short, weakly inverted at 0.1 to 0.4 uA, so it saturates near 0.11 V with half the drain and gate of a 4 um device

* base cascode gate, off while disabled
xgbp cg_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; turns the cascodes off in a few ns
xgbn cg_b en vbc vss sg13_lv_nmos w=10u l=0.13u ; passes a low vbc (ss, high trim), wide because it is barely on there
xgbt cg_b enb vbc cg_b sg13_lv_pmos w=10u l=0.13u ; passes a high vbc (tt, low trim), where xgbn has no drive left

* binary bits
* A bit is switched by its cascodes' gate, which three devices take to vbc (code high) or to VDD (code low), so
* no switch stands in series with the current. vbc reaches 0.8 V at tt and low trim, where an NMOS alone no
* longer passes it, so the gate reaches vbc through a CMOS pair driven by the code and its inverse. Each pass PMOS
* sits in a well of its own tied to the cascode gate, because with its body at VDD both passes were nearly off at
* ss and -40 C, and the gate crept to vbc over 100 ns as vring rose and pulled it up. The controller
* holds the code at 0 while EN is low, so the bits need no EN gating of their own. The kit draws width and length
* errors once per instance, so every group of 16 sources is an instance of its own. Cascode errors barely move a
* bit's current, so each bit has one cascode instance.

* bit 7, 8 groups of 16
xs7a src_7 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16 ; the base's unit, one instance a group
xs7b src_7 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xs7c src_7 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xs7d src_7 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xs7e src_7 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xs7f src_7 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xs7g src_7 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xs7h src_7 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xc7 vring cg_7 src_7 vdd sg13_lv_pmos w=2u l=0.3u m=128 ; the base's cascode
xg7p cg_7 code7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; gate to VDD, bit off in a few ns
xg7n cg_7 code7 vbc vss sg13_lv_nmos w=10u l=0.13u ; as xgbn, pass widths follow the cascode gate load
xg7t cg_7 cb7 vbc cg_7 sg13_lv_pmos w=10u l=0.13u ; as xgbt

* bit 6, 4 groups of 16
xs6a src_6 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xs6b src_6 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xs6c src_6 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xs6d src_6 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xc6 vring cg_6 src_6 vdd sg13_lv_pmos w=2u l=0.3u m=64
xg6p cg_6 code6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg6n cg_6 code6 vbc vss sg13_lv_nmos w=10u l=0.13u
xg6t cg_6 cb6 vbc cg_6 sg13_lv_pmos w=10u l=0.13u

* bit 5, 2 groups of 16
xs5a src_5 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xs5b src_5 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xc5 vring cg_5 src_5 vdd sg13_lv_pmos w=2u l=0.3u m=32
xg5p cg_5 code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg5n cg_5 code5 vbc vss sg13_lv_nmos w=4u l=0.13u
xg5t cg_5 cb5 vbc cg_5 sg13_lv_pmos w=4u l=0.13u

* bit 4
xs4 src_4 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=16
xc4 vring cg_4 src_4 vdd sg13_lv_pmos w=2u l=0.3u m=16
xg4p cg_4 code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg4n cg_4 code4 vbc vss sg13_lv_nmos w=4u l=0.13u
xg4t cg_4 cb4 vbc cg_4 sg13_lv_pmos w=4u l=0.13u

* bit 3
xs3 src_3 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=8
xc3 vring cg_3 src_3 vdd sg13_lv_pmos w=2u l=0.3u m=8
xg3p cg_3 code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg3n cg_3 code3 vbc vss sg13_lv_nmos w=1u l=0.13u
xg3t cg_3 cb3 vbc cg_3 sg13_lv_pmos w=1u l=0.13u

* bit 2
xs2 src_2 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=4
xc2 vring cg_2 src_2 vdd sg13_lv_pmos w=2u l=0.3u m=4
xg2p cg_2 code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg2n cg_2 code2 vbc vss sg13_lv_nmos w=1u l=0.13u
xg2t cg_2 cb2 vbc cg_2 sg13_lv_pmos w=1u l=0.13u

* bit 1
xs1 src_1 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=2
xc1 vring cg_1 src_1 vdd sg13_lv_pmos w=2u l=0.3u m=2
xg1p cg_1 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg1n cg_1 code1 vbc vss sg13_lv_nmos w=1u l=0.13u
xg1t cg_1 cb1 vbc cg_1 sg13_lv_pmos w=1u l=0.13u

* bit 0
xs0 src_0 vbp vdd vdd sg13_lv_pmos w=4u l=5u m=1
xc0 vring cg_0 src_0 vdd sg13_lv_pmos w=2u l=0.3u m=1
xg0p cg_0 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg0n cg_0 code0 vbc vss sg13_lv_nmos w=1u l=0.13u
xg0t cg_0 cb0 vbc cg_0 sg13_lv_pmos w=1u l=0.13u

.ends dco_dac
