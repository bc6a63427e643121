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

* Load the routing between blocks
xwire_clk clk vss cparasitic c=3f
xwire_half half vss cparasitic c=2f
xwire_cnt cnt_clk vss cparasitic c=3f
xwire_inj inj vss cparasitic c=2f
xwire_injd injd vss cparasitic c=2f
.ends ilcm_analog
