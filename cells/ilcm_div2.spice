* TSPC divide by 2

.subckt ilcm_div2 vdd vss clk stop run q

* Gate the clock
* While stop is high the internal clock rests high, so the release of stop can never make the rising
* internal edge that clocks the flop. The flop counts on falling clk edges.
xgate_pc clock clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u          $ light load on the level shifter
xgate_pr clock run vdd vdd sg13_lv_pmos w=0.5u l=0.13u          $ static, holds the clock high
xgate_nc clock clk gate_mid vss sg13_lv_nmos w=1.4u l=0.13u     $ stacked pair near 0.7u, drives five 1u gates at 2 GHz
xgate_nr gate_mid run vss vss sg13_lv_nmos w=1.4u l=0.13u

* First stage, transparent while the clock is low
xs1_pd s1_top qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xs1_pc sample clock s1_top vdd sg13_lv_pmos w=1.5u l=0.13u      $ stacked PMOS, 1.5 times the NMOS
xs1_n sample qb vss vss sg13_lv_nmos w=0.5u l=0.13u

* Second stage, precharged while the clock is low
xs2_p hold clock vdd vdd sg13_lv_pmos w=1u l=0.13u
xs2_nd hold sample s2_mid vss sg13_lv_nmos w=1u l=0.13u          $ stacked NMOS, evaluates in under a quarter period
xs2_nc s2_mid clock vss vss sg13_lv_nmos w=1u l=0.13u
xs2_r hold stop vss vss sg13_lv_nmos w=0.5u l=0.13u             $ holds hold low while stopped, so qb is high and q low

* Output stage, driven while the clock is high
xs3_p qb hold vdd vdd sg13_lv_pmos w=1u l=0.13u
xs3_nc qb clock s3_mid vss sg13_lv_nmos w=1u l=0.13u
xs3_nd s3_mid hold vss vss sg13_lv_nmos w=1u l=0.13u

* Buffer the output
xout_p q qb vdd vdd sg13_lv_pmos w=2u l=0.13u                  $ drives the next divider or the counter, about 6 fF
xout_n q qb vss vss sg13_lv_nmos w=1.3u l=0.13u

* Wire loads
xw_clock clock vss cparasitic c=2f
xw_sample sample vss cparasitic c=1f
xw_hold hold vss cparasitic c=1f
xw_qb qb vss cparasitic c=1.5f
xw_mid gate_mid vss cparasitic c=0.5f
.ends ilcm_div2
