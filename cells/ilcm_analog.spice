* ILCM analog top level

.subckt ilcm_analog vdd vss ibias ref en trim0 trim1 trim2 trim3
+ code0 code1 code2 code3 code4 code5 code6 code7 inj_en div_en
+ clkout cnt_clk slow vring n0 n1 n2 n3 n4

* Buffer the controller outputs for the analog blocks
* The DAC's gate drivers take each code bit and its inverse, both from kit inverters. Bits 4 to 7 share theirs
* with the charge return below, so the return moves on the same edge as the bit.
xcode0 cb0 code0 vdd vss sg13g2_inv_1
xcode1 cb1 code1 vdd vss sg13g2_inv_1
xcode2 cb2 code2 vdd vss sg13g2_inv_1
xcode3 cb3 code3 vdd vss sg13g2_inv_1
xcode4 cb4 code4 vdd vss sg13g2_inv_1
xcode5 cb5 code5 vdd vss sg13g2_inv_1
xcode6 cb6 code6 vdd vss sg13g2_inv_1
xcode7 cb7 code7 vdd vss sg13g2_inv_1
xcd0 cd0 cb0 vdd vss sg13g2_inv_1
xcd1 cd1 cb1 vdd vss sg13g2_inv_1
xcd2 cd2 cb2 vdd vss sg13g2_inv_1
xcd3 cd3 cb3 vdd vss sg13g2_inv_1
xcd4 cd4 cb4 vdd vss sg13g2_inv_1
xcd5 cd5 cb5 vdd vss sg13g2_inv_1
xcd6 cd6 cb6 vdd vss sg13g2_inv_1
xcd7 cd7 cb7 vdd vss sg13g2_inv_1
xinj inj_enb inj_en vdd vss sg13g2_inv_1
xen enb en vdd vss sg13g2_inv_4
xenp enp enb vdd vss sg13g2_inv_4

* Bias the DAC and run the ring
xbias vdd vss ibias trim0 trim1 trim2 trim3 vbp vbc ilcm_bias
xcore vdd vss vbp vbc enp enb cd0 cd1 cd2 cd3 cd4 cd5 cd6 cd7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+ inj vring vring start rep n0 n1 n2 n3 n4 dco_core

* Inject on each REF rise and watch for a slow ring
xpulse vdd vss ref inj_enb start rep inj ilcm_pulse
xslow vdd vss n0 inj inj_enb slow ilcm_slow

* Stop the dividers unless enabled and running
* With EN low or div_en low the dividers sit stopped. Running, their dynamic nodes have no DC path and the
* operating point fails at ss and -40 C, so a deck holds div_en low until the operating point is found.
xstop stop div_en en vdd vss sg13g2_nand2_1
xrun run stop vdd vss sg13g2_inv_1

* Shift to VDD, buffer and divide
xlevel vdd vss vring n2 clk ilcm_level
xout vdd vss clk clkout ilcm_outbuf
xdiv1 vdd vss clk stop run half ilcm_div2
xdiv2 vdd vss half stop run cnt_clk ilcm_div2

* Give vbp back the charge that the DAC takes when it switches on
* As the cascode gates leave VDD, the DAC sources' drains leave VDD and draw charge from vbp, which the reference
* needs hundreds of ns to restore. These capacitors return it on the same edge. The charge a unit grows with TRIM,
* so the base's share is split over the trim bits, while the code bits take a mid-trim value. Each trim
* capacitor's driver is an inverter of enb supplied from the static trim pin, so the bit gates it.
xcen enp vbp cap_cmim w=25u l=25u ; 384 units at 2.5 fF, the TRIM 0 charge over VDD
xtp0 tp0 enb trim0 vdd sg13_lv_pmos w=1u l=0.13u ; charges its plate within a few ns, before the DAC's kick recovers
xtn0 tp0 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; only holds the plate at VSS while EN is low
xct0 tp0 vbp cap_cmim w=8.78u l=8.78u ; 0.31 fF a unit for each TRIM step
xtp1 tp1 enb trim1 vdd sg13_lv_pmos w=1u l=0.13u
xtn1 tp1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xct1 tp1 vbp cap_cmim w=12.42u l=12.42u ; two steps
xtp2 tp2 enb trim2 vdd sg13_lv_pmos w=1u l=0.13u
xtn2 tp2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xct2 tp2 vbp cap_cmim w=17.56u l=17.56u ; four steps
xtp3 tp3 enb trim3 vdd sg13_lv_pmos w=1u l=0.13u
xtn3 tp3 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xct3 tp3 vbp cap_cmim w=16.92u l=16.92u ; 1.15 fF a unit, under eight steps, as the charge follows the root of the current
xcc7 cd7 vbp cap_cmim w=22.31u l=22.31u ; 128 units at 6 fF
xcc6 cd6 vbp cap_cmim w=15.78u l=15.78u ; 64 units
xcc5 cd5 vbp cap_cmim w=11.15u l=11.15u ; 32 units
xcc4 cd4 vbp cap_cmim w=7.89u l=7.89u ; 16 units, the lower bits are left out

* Take back the charge that the cascode gates give vbc
* A cascode gate that leaves VDD for vbc brings about 3.5 fF a unit over 0.4 V onto vbc. The falling enb and the
* falling inverted code bits take it back through these capacitors.
xcbe enb vbc cap_cmim w=20u l=20u ; 0.6 pF, the base's 384 units at TRIM 0

* Load the routing between blocks
xwire_clk clk vss cparasitic c=3f
xwire_half half vss cparasitic c=2f
xwire_cnt cnt_clk vss cparasitic c=3f
xwire_inj inj vss cparasitic c=2f
xwire_start start vss cparasitic c=2f
xwire_rep rep vss cparasitic c=1f
xwire_run run vss cparasitic c=2f
xwire_slow slow vss cparasitic c=2f
.ends ilcm_analog
