* Clock output buffer

.subckt ilcm_outbuf vdd vss in out
xa_p mid in vdd vdd sg13_lv_pmos w=1.5u l=0.13u     $ input about 3 fF on the level shifter
xa_n mid in vss vss sg13_lv_nmos w=1u l=0.13u
xb_p out mid vdd vdd sg13_lv_pmos w=8u l=0.13u      $ fanout near 5 from xa and 3 into 50 fF
xb_n out mid vss vss sg13_lv_nmos w=5u l=0.13u      $ PMOS to NMOS 1.6 for equal edges

* Wire loads
xw_mid mid vss cparasitic c=2f
.ends ilcm_outbuf
