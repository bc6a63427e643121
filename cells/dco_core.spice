* DCO core

.subckt dco_core vdd vss vbp vbc en enb code0 code1 code2 code3 code4 code5 code6 code7
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 inj vring vrep start rep n0 n1 n2 n3 n4

xdac vdd vss vbp vbc en enb code0 code1 code2 code3 code4 code5 code6 code7
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vring dco_dac
xring vring vss enb inj well n0 n1 n2 n3 n4 dco_ring

* injection switch
xninj n0 inj vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; beats stage 0's PMOS, node 0 low in about a tenth of the pulse

* pulse delay on the ring's well, beside the ring
xrep vrep vss well start rep dco_replica

.ends dco_core
