* DCO ring

.subckt dco_ring vring vss enb inj well n0 n1 n2 n3 n4

* five stages, node 0 driven from node 4
* Stage 0's pull-up is a stack whose lower device the injection pulse turns off, so the switch that holds node 0
* low never fights it and draws nothing from vring. The stack is drawn in one diffusion, so its middle node
* has no contact.
xp0 pull0 n4 vring well sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.85p pd=7.3u ; two fingers share the drain, half the junction load of one
xp0b n0 inj pull0 well sg13_lv_pmos w=3u l=0.13u ng=2 as=0.85p ps=7.3u ; as wide as xp0, where the ring runs fastest
xn0 n0 n4 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp1 n1 n0 vring well sg13_lv_pmos w=3u l=0.13u ng=2
xn1 n1 n0 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp2 n2 n1 vring well sg13_lv_pmos w=3u l=0.13u ng=2
xn2 n2 n1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp3 n3 n2 vring well sg13_lv_pmos w=3u l=0.13u ng=2
xn3 n3 n2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp4 n4 n3 vring well sg13_lv_pmos w=3u l=0.13u ng=2
xn4 n4 n3 vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* well bias
* The PMOS well sits 0.3 of vring below it, 0.26 to 0.29 V of forward bias, which raises the frequency at a given
* vring. The divider has no feedback, so it brings no start-up or stability case of its own, and it follows vring
* down when EN pulls vring low. Its capacitors are in the resistors' ratio, so the well takes 0.7 of any step on
* vring at once. A well charged through the resistors alone lagged by 70 ns and slowed the start at low current.
xrtop vring well vss rhigh w=0.5u l=36u ; about 100 kohm, 3 uA through the divider at 0.9 V
xrbot well vss vss rhigh w=0.5u l=84u ; 0.3 of vring across xrtop, under 10 nA of well current at 105 C
xcwell well vring cap_cmim w=26u l=26u ; 1 pF, so ripple on the divider's tap stays small
xcwellb well vss cap_cmim w=16.5u l=16.5u ; 0.4 pF, with the well's own junction 0.43 of xcwell, as xrtop to xrbot

* supply decoupling
xcdec vring vss cap_cmim w=18u l=18u ; 0.5 pF beside the DAC drains, a few mV of ripple per edge and a quick start at low current

* hold while disabled
* Node 0 is held low with vring, so the first edge after release leaves from a known state.
xnhold vring enb vss vss sg13_lv_nmos w=1u l=0.13u ; empties the decoupling in a few ns
xnhold0 n0 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ; node 0 only has to stay low while vring is empty

.ends dco_ring
