* Pulse delay replica

.subckt dco_replica vrep vss well start rep

* four stages, a third of a ring stage
* Each stage has a third of the ring stage's width and a third of its load, which it takes from the next stage's
* gate, its own drains and a wire that stands in for the ring's taps, so its delay follows the ring stage's.
* The first stage is driven from VDD by start, and the level shifter loads rep.
xp1 r1 start vrep well sg13_lv_pmos w=1u l=0.13u ; a third of the ring's 3 um
xn1 r1 start vss vss sg13_lv_nmos w=0.67u l=0.13u ; a third of the ring's 2 um
xp2 r2 r1 vrep well sg13_lv_pmos w=1u l=0.13u
xn2 r2 r1 vss vss sg13_lv_nmos w=0.67u l=0.13u
xp3 r3 r2 vrep well sg13_lv_pmos w=1u l=0.13u
xn3 r3 r2 vss vss sg13_lv_nmos w=0.67u l=0.13u
xp4 rep r3 vrep well sg13_lv_pmos w=1u l=0.13u
xn4 rep r3 vss vss sg13_lv_nmos w=0.67u l=0.13u

* wire loads, a third of the ring's with its taps
xw1 r1 vss cparasitic c=0.4f
xw2 r2 vss cparasitic c=0.4f
xw3 r3 vss cparasitic c=0.4f
xw4 rep vss cparasitic c=0.4f

.ends dco_replica
