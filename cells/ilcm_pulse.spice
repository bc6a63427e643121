* Injection pulse generator

.subckt ilcm_pulse vdd vss vring ref inj_enb inj injd
* The generator runs wholly on vring so that it tracks the ring, and vdd is left unconnected.

* Bring REF down to vring
xref_p refb ref vring vring sg13_lv_pmos w=1u l=0.13u    $ small, REF has 5 ns to settle
xref_n refb ref vss vss sg13_lv_nmos w=0.7u l=0.13u
xbuf_p start refb vring vring sg13_lv_pmos w=3u l=0.13u  $ ring stage, start drives a stage and the NAND
xbuf_n start refb vss vss sg13_lv_nmos w=2u l=0.13u

* Delay by replica ring stages
* Every stage is the ring's own inverter on vring, but a ring node also carries the injection switch drain
* (node 0), the level shifter (node 2) and 3 fF of wire, so a replica runs about 8% faster than a ring stage.
* The end of the pulse through the gates below adds only about 0.3 of a stage delay, and the pulse is 0.45
* of the locked period. Narrower replicas widen it, but above half a period every injection holds node 0
* low against stage 0's PMOS, and the locked ring then slows and loses cycles at the worst phase.
xd1_p d1 start vring vring sg13_lv_pmos w=3u l=0.13u     $ ring stage
xd1_n d1 start vss vss sg13_lv_nmos w=2u l=0.13u         $ ring stage
xd2_p d2 d1 vring vring sg13_lv_pmos w=3u l=0.13u        $ ring stage
xd2_n d2 d1 vss vss sg13_lv_nmos w=2u l=0.13u            $ ring stage
xd3_p d3 d2 vring vring sg13_lv_pmos w=3u l=0.13u        $ ring stage
xd3_n d3 d2 vss vss sg13_lv_nmos w=2u l=0.13u            $ ring stage
xd4_p d4 d3 vring vring sg13_lv_pmos w=3u l=0.13u        $ ring stage
xd4_n d4 d3 vss vss sg13_lv_nmos w=2u l=0.13u            $ ring stage
xd5_p stop d4 vring vring sg13_lv_pmos w=3u l=0.13u      $ ring stage
xd5_n stop d4 vss vss sg13_lv_nmos w=2u l=0.13u          $ ring stage

* AND the edge with its delayed inverse
xand_pa pulseb start vring vring sg13_lv_pmos w=4u l=0.13u
xand_pb pulseb stop vring vring sg13_lv_pmos w=4u l=0.13u   $ ends the pulse
xand_na pulseb start mid vss sg13_lv_nmos w=4u l=0.13u       $ stacked, twice the ring stage NMOS
xand_nb mid stop vss vss sg13_lv_nmos w=4u l=0.13u

* Steer the pulse to the switch or its dummy
xen_p inj_en inj_enb vring vring sg13_lv_pmos w=1u l=0.13u   $ static, changes only between pulses
xen_n inj_en inj_enb vss vss sg13_lv_nmos w=0.7u l=0.13u
xinj_pa inj_top inj_enb vring vring sg13_lv_pmos w=8u l=0.13u  $ static gate, wide to leave the stack to xinj_pb
xinj_pb inj pulseb inj_top vring sg13_lv_pmos w=4u l=0.13u     $ with xinj_pa near a ring stage PMOS into the switch gate
xinj_na inj pulseb vss vss sg13_lv_nmos w=2u l=0.13u          $ end of pulse
xinj_nb inj inj_enb vss vss sg13_lv_nmos w=0.5u l=0.13u       $ holds the gate low while steered away
xdum_pa injd_top inj_en vring vring sg13_lv_pmos w=8u l=0.13u  $ copy of the inj side
xdum_pb injd pulseb injd_top vring sg13_lv_pmos w=4u l=0.13u
xdum_na injd pulseb vss vss sg13_lv_nmos w=2u l=0.13u
xdum_nb injd inj_en vss vss sg13_lv_nmos w=0.5u l=0.13u

* Wire loads
xw_refb refb vss cparasitic c=1f
xw_start start vss cparasitic c=2f
xw_d1 d1 vss cparasitic c=2f
xw_d2 d2 vss cparasitic c=2f
xw_d3 d3 vss cparasitic c=2f
xw_d4 d4 vss cparasitic c=2f
xw_stop stop vss cparasitic c=2f
xw_pulseb pulseb vss cparasitic c=2f
xw_mid mid vss cparasitic c=0.5f
xw_inj_en inj_en vss cparasitic c=1f
xw_inj_top inj_top vss cparasitic c=0.5f
xw_injd_top injd_top vss cparasitic c=0.5f
.ends ilcm_pulse
