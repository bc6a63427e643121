* DCO ring

.subckt dco_ring vring vss enb n0 n1 n2 n3 n4

* five stages, node 0 driven from node 4
xp0 n0 n4 vring vring sg13_lv_pmos w=3u l=0.13u ; fixed ring stage
xn0 n0 n4 vss vss sg13_lv_nmos w=2u l=0.13u
xp1 n1 n0 vring vring sg13_lv_pmos w=3u l=0.13u
xn1 n1 n0 vss vss sg13_lv_nmos w=2u l=0.13u
xp2 n2 n1 vring vring sg13_lv_pmos w=3u l=0.13u
xn2 n2 n1 vss vss sg13_lv_nmos w=2u l=0.13u
xp3 n3 n2 vring vring sg13_lv_pmos w=3u l=0.13u
xn3 n3 n2 vss vss sg13_lv_nmos w=2u l=0.13u
xp4 n4 n3 vring vring sg13_lv_pmos w=3u l=0.13u
xn4 n4 n3 vss vss sg13_lv_nmos w=2u l=0.13u

* supply decoupling
xcdec vring vss cap_cmim w=32u l=32u ; 1.5 pF, a few mV of ripple per edge

* hold while disabled
* Node 0 is held low with vring, so the first edge after release leaves from a known state.
xnhold vring enb vss vss sg13_lv_nmos w=1u l=0.13u ; empties the decoupling in a few ns
xnhold0 n0 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; small, to load node 0 little

* wire loads
xw0 n0 vss cparasitic c=3f
xw1 n1 vss cparasitic c=3f
xw2 n2 vss cparasitic c=3f
xw3 n3 vss cparasitic c=3f
xw4 n4 vss cparasitic c=3f
xwr vring vss cparasitic c=5f

.ends dco_ring
