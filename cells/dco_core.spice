* DCO core

.subckt dco_core vdd vss vbp vbc en enb code0 code1 code2 code3 code4 code5 code6 code7
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 inj injd vring well n0 n1 n2 n3 n4

xdac vdd vss vbp vbc en enb code0 code1 code2 code3 code4 code5 code6 code7
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vring dco_dac
xring vring vss enb well n0 n1 n2 n3 n4 dco_ring

* injection switch
xninj n0 inj vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; beats stage 0's PMOS, node 0 low in about a tenth of the pulse

* dummy injection load for the search
* In lock the pulse settles at a phase where stage 0 barely fights the switch, so the dummy PMOS follows node 4 like
* stage 0 but at a sixth of its width. A full-width copy left the locked ring 3.3% fast at N = 8 (lock bench, tt).
xpdum dummy n4 vring well sg13_lv_pmos w=0.5u l=0.13u ; a sixth of stage 0's PMOS, on its well
xndum dummy injd vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; copy of the injection switch
xwdum dummy vss cparasitic c=2f

.ends dco_core
