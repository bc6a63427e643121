* Injection pulse generator

.subckt ilcm_pulse vdd vss ref inj_enb start rep inj
* Only the replica chain in dco_core runs on vring. Every gate here runs on VDD, so the generator's bursts stay
* off the ring's supply and the switch gate swings to VDD.

* Buffer REF into the chain
xref_p refb ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u       $ small load on the REF pin
xref_n refb ref vss vss sg13_lv_nmos w=0.4u l=0.13u
xstart_p start refb vdd vdd sg13_lv_pmos w=1.5u l=0.13u   $ drives the first replica and the NAND
xstart_n start refb vss vss sg13_lv_nmos w=1u l=0.13u

* Bring the chain's end up to VDD
* rep swings to vring only, so the PMOS is long and weak and the NMOS ends the pulse. lsb falls when rep rises,
* four replica stages after start.
xls_p lsb rep vdd vdd sg13_lv_pmos w=0.22u l=0.4u         $ a few uA of crowbar while rep is high at ff
xls_n lsb rep vss vss sg13_lv_nmos w=1.2u l=0.13u         $ a ring-level gate drive, so twice the width

* AND start with the chain's inverse
xnand_pa pulseb start vdd vdd sg13_lv_pmos w=1u l=0.13u
xnand_pb pulseb lsb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnand_na pulseb start mid vss sg13_lv_nmos w=1u l=0.13u  $ stacked
xnand_nb mid lsb vss vss sg13_lv_nmos w=1u l=0.13u

* Drive the switch gate while injection is enabled
xdrv_pa top inj_enb vdd vdd sg13_lv_pmos w=6u l=0.13u     $ static gate, wide to leave the stack to xdrv_pb
xdrv_pb inj pulseb top vdd sg13_lv_pmos w=4u l=0.13u      $ 6 um switch gate, about 10 fF, in about 20 ps
xdrv_na inj pulseb vss vss sg13_lv_nmos w=2u l=0.13u      $ ends the pulse as fast as xdrv_pb starts it
xdrv_nb inj inj_enb vss vss sg13_lv_nmos w=0.4u l=0.13u   $ holds the gate low while disabled

* Wire loads
xw_refb refb vss cparasitic c=1f
xw_start start vss cparasitic c=2f
xw_lsb lsb vss cparasitic c=1f
xw_pulseb pulseb vss cparasitic c=1.5f
xw_mid mid vss cparasitic c=0.5f
xw_top top vss cparasitic c=0.5f
.ends ilcm_pulse
