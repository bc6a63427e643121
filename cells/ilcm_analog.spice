* ILCM analog top level

.subckt ilcm_analog vdd vss ibias ref en trim0 trim1 trim2 trim3
+ code0 code1 code2 code3 code4 code5 code6 code7 inj_en div_en
+ clkout cnt_clk vring n0 n1 n2 n3 n4

* Invert the controller outputs for the analog blocks
xcode0 cb0 code0 vdd vss sg13g2_inv_1
xcode1 cb1 code1 vdd vss sg13g2_inv_1
xcode2 cb2 code2 vdd vss sg13g2_inv_1
xcode3 cb3 code3 vdd vss sg13g2_inv_1
xcode4 cb4 code4 vdd vss sg13g2_inv_1
xcode5 cb5 code5 vdd vss sg13g2_inv_1
xcode6 cb6 code6 vdd vss sg13g2_inv_1
xcode7 cb7 code7 vdd vss sg13g2_inv_1
xinj inj_enb inj_en vdd vss sg13g2_inv_1
xen enb en vdd vss sg13g2_inv_1

* Bias the DAC and run the ring
xbias vdd vss ibias trim0 trim1 trim2 trim3 vbp vbc ilcm_bias
xcore vdd vss vbp vbc enb cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 inj injd vring n0 n1 n2 n3 n4 dco_core
xpulse vdd vss vring ref inj_enb inj injd ilcm_pulse

* Stop the dividers unless enabled and running
* The dividers are stopped while EN or div_en is low, as the controller leaves them before a search. A deck holds
* div_en low through the operating point, because running TSPC nodes have no DC path and it fails at ss and -40 C.
xstop stop div_en en vdd vss sg13g2_nand2_1

* Shift to VDD, buffer and divide
xlevel vdd vss vring n2 clk ilcm_level
xout vdd vss clk clkout ilcm_outbuf
xdiv1 vdd vss clk stop half ilcm_div2
xdiv2 vdd vss half stop cnt_clk ilcm_div2

* Give vbp back the charge that the DAC takes when it switches on
* As the enb and code switches close, the DAC sources' drains leave VDD and draw 5 to 10 fC a unit from vbp, which
* the reference needs hundreds of ns to restore. These capacitors return it on the same edge. The charge a unit
* grows with TRIM, so the base's share is split over the trim bits, while the code bits take a mid-trim value.
* Each trim capacitor's driver is an inverter of enb supplied from the static trim pin, so the bit gates it.
xenp enp enb vdd vss sg13g2_inv_1
xcen enp vbp cap_cmim w=32.86u l=32.86u ; 384 units at 4.34 fF, the TRIM 0 charge over VDD
xtp0 tp0 enb trim0 vdd sg13_lv_pmos w=1u l=0.13u ; charges its plate within a few ns, before the DAC's kick recovers
xtn0 tp0 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; only holds the plate at VSS while EN is low
xct0 tp0 vbp cap_cmim w=8.78u l=8.78u ; 0.31 fF a unit for each TRIM step
xtp1 tp1 enb trim1 vdd sg13_lv_pmos w=1u l=0.13u ; charges its plate within a few ns, before the DAC's kick recovers
xtn1 tp1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; only holds the plate at VSS while EN is low
xct1 tp1 vbp cap_cmim w=12.42u l=12.42u ; two steps
xtp2 tp2 enb trim2 vdd sg13_lv_pmos w=1u l=0.13u ; charges its plate within a few ns, before the DAC's kick recovers
xtn2 tp2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; only holds the plate at VSS while EN is low
xct2 tp2 vbp cap_cmim w=17.56u l=17.56u ; four steps
xtp3 tp3 enb trim3 vdd sg13_lv_pmos w=1u l=0.13u ; charges its plate within a few ns, before the DAC's kick recovers
xtn3 tp3 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; only holds the plate at VSS while EN is low
xct3 tp3 vbp cap_cmim w=16.92u l=16.92u ; 1.15 fF a unit, under eight steps, as the charge follows the root of the current
xcp7 cp7 cb7 vdd vss sg13g2_inv_1
xcc7 cp7 vbp cap_cmim w=22.31u l=22.31u ; 128 units at 6 fF
xcp6 cp6 cb6 vdd vss sg13g2_inv_1
xcc6 cp6 vbp cap_cmim w=15.78u l=15.78u ; 64 units
xcp5 cp5 cb5 vdd vss sg13g2_inv_1
xcc5 cp5 vbp cap_cmim w=11.15u l=11.15u ; 32 units
xcp4 cp4 cb4 vdd vss sg13g2_inv_1
xcc4 cp4 vbp cap_cmim w=7.89u l=7.89u ; 16 units, the lower bits are left out

* Load the routing between blocks
xwire_clk clk vss cparasitic c=3f
xwire_half half vss cparasitic c=2f
xwire_cnt cnt_clk vss cparasitic c=3f
xwire_inj inj vss cparasitic c=2f
xwire_injd injd vss cparasitic c=2f
.ends ilcm_analog
