* Pulse delay replica

.subckt dco_replica vrep vss well start rep

* four stages, near a quarter of a ring stage
* Each stage carries the next stage's gate, its own drains and about 0.9 fF of drawn wire, against a ring
* stage's wire and taps, so its delay follows the ring stage's. The widths set the pulse at 0.44 to 0.45 of the DCO period
* over the corners with the AND and driver delays on VDD. The first stage is driven from VDD by start, and the
* level shifter loads rep.
xp1 r1 start vrep well sg13_lv_pmos w=0.66u l=0.13u ; the ring's 3 um over 4.5
xn1 r1 start vss vss sg13_lv_nmos w=0.44u l=0.13u ; the ring's 2 um over 4.5
xp2 r2 r1 vrep well sg13_lv_pmos w=0.66u l=0.13u
xn2 r2 r1 vss vss sg13_lv_nmos w=0.44u l=0.13u
xp3 r3 r2 vrep well sg13_lv_pmos w=0.66u l=0.13u
xn3 r3 r2 vss vss sg13_lv_nmos w=0.44u l=0.13u
xp4 rep r3 vrep well sg13_lv_pmos w=0.66u l=0.13u
xn4 rep r3 vss vss sg13_lv_nmos w=0.44u l=0.13u

.ends dco_replica
