Level shifter, output buffer and dividers on a stand-in ring
* Run from a folder holding the kit's .spiceinit, with the corner's model header included after the title.
* Set iring to place the ring between 0.5 and 2.0 GHz.

.param iring=150u
.include ../../cells/ilcm_level.spice
.include ../../cells/ilcm_outbuf.spice
.include ../../cells/ilcm_div2.spice

* Supplies, one for each block to read its current
vdd vdd 0 {vdd}
vdd_level vdd_level 0 {vdd}
vdd_buffer vdd_buffer 0 {vdd}
vdd_divider vdd_divider 0 {vdd}
vss vss 0 0

* Stand-in ring on a current-fed vring
iring 0 vring {iring}
xdecap vring vss cap_cmim w=30u l=30u
xr0_p n1 n0 vring vring sg13_lv_pmos w=3u l=0.13u
xr0_n n1 n0 vss vss sg13_lv_nmos w=2u l=0.13u
xr1_p n2 n1 vring vring sg13_lv_pmos w=3u l=0.13u
xr1_n n2 n1 vss vss sg13_lv_nmos w=2u l=0.13u
xr2_p n3 n2 vring vring sg13_lv_pmos w=3u l=0.13u
xr2_n n3 n2 vss vss sg13_lv_nmos w=2u l=0.13u
xr3_p n4 n3 vring vring sg13_lv_pmos w=3u l=0.13u
xr3_n n4 n3 vss vss sg13_lv_nmos w=2u l=0.13u
xr4_p n0 n4 vring vring sg13_lv_pmos w=3u l=0.13u
xr4_n n0 n4 vss vss sg13_lv_nmos w=2u l=0.13u
xw0 n0 vss cparasitic c=2f
xw1 n1 vss cparasitic c=2f
xw2 n2 vss cparasitic c=2f
xw3 n3 vss cparasitic c=2f
xw4 n4 vss cparasitic c=2f

* Unloaded copy of the ring, to read the level shifter's load
icopy 0 vcopy {iring}
xdecap_copy vcopy vss cap_cmim w=30u l=30u
xc0_p m1 m0 vcopy vcopy sg13_lv_pmos w=3u l=0.13u
xc0_n m1 m0 vss vss sg13_lv_nmos w=2u l=0.13u
xc1_p m2 m1 vcopy vcopy sg13_lv_pmos w=3u l=0.13u
xc1_n m2 m1 vss vss sg13_lv_nmos w=2u l=0.13u
xc2_p m3 m2 vcopy vcopy sg13_lv_pmos w=3u l=0.13u
xc2_n m3 m2 vss vss sg13_lv_nmos w=2u l=0.13u
xc3_p m4 m3 vcopy vcopy sg13_lv_pmos w=3u l=0.13u
xc3_n m4 m3 vss vss sg13_lv_nmos w=2u l=0.13u
xc4_p m0 m4 vcopy vcopy sg13_lv_pmos w=3u l=0.13u
xc4_n m0 m4 vss vss sg13_lv_nmos w=2u l=0.13u
xwc0 m0 vss cparasitic c=2f
xwc1 m1 vss cparasitic c=2f
xwc2 m2 vss cparasitic c=2f
xwc3 m3 vss cparasitic c=2f
xwc4 m4 vss cparasitic c=2f

* Divider enable through a kit inverter, stopped at start and again from 36 to 40 ns
vdiv_en div_en_src 0 pwl(0 0 6n 0 6.07n {vdd} 36n {vdd} 36.07n 0 40n 0 40.07n {vdd})
rdiv_en div_en_src div_en 100
xstop stop div_en vdd vss sg13g2_inv_1
xrun run stop vdd_divider vss sg13g2_inv_1

* Blocks under test with their next stages
xlevel vdd_level vss vring n2 clk ilcm_level
xbuffer vdd_buffer vss clk clkout ilcm_outbuf
xdiv1 vdd_divider vss clk stop run half ilcm_div2
xdiv2 vdd_divider vss half stop run cnt_clk ilcm_div2
xcounter cnt_load cnt_clk vdd vss sg13g2_inv_1
xpad clkout vss cap_cmim w=5.77u l=5.77u
xw_clk clk vss cparasitic c=3f
xw_half half vss cparasitic c=2f
xw_cnt cnt_clk vss cparasitic c=3f

.ic v(vring)=0.8 v(n0)=0 v(n1)=0.8 v(vcopy)=0.8 v(m0)=0 v(m1)=0.8
.tran 2p 66n
.save v(vdd) v(vring) v(n2) v(m2) v(vcopy) v(clk) v(clkout) v(half) v(cnt_clk) v(stop)
+ i(vdd_level) i(vdd_buffer) i(vdd_divider) i(iring)

.control
set noprintop
run
meas tran supply avg v(vdd) from=15n to=25n
let vmid = supply/2
meas tran vring avg v(vring) from=15n to=25n
let rmid = vring/2

* Ring frequency
meas tran ring_a when v(n2)=$&rmid rise=1 from=15n
meas tran ring_b when v(n2)=$&rmid rise=6 from=15n
let period = (ring_b - ring_a)/5
let fring = 1/period
meas tran copy_a when v(m2)=$&rmid rise=1 from=15n
meas tran copy_b when v(m2)=$&rmid rise=6 from=15n
let slowdown = period/((copy_b - copy_a)/5) - 1
print fring slowdown

* Level shifter delay and duty cycle
meas tran out_rise when v(clk)=$&vmid rise=1 from=ring_a
meas tran in_fall when v(n2)=$&rmid fall=1 from=ring_a
meas tran out_fall when v(clk)=$&vmid fall=1 from=in_fall
meas tran out_next when v(clk)=$&vmid rise=2 from=ring_a
let delay_rise = out_rise - ring_a
let delay_fall = out_fall - in_fall
let duty = (out_fall - out_rise)/(out_next - out_rise)
print delay_rise delay_fall duty

* Buffer edges into 50 fF, 20 to 80 percent
let v20 = 0.2*supply
let v80 = 0.8*supply
meas tran buf_r20 when v(clkout)=$&v20 rise=2 from=15n
meas tran buf_r80 when v(clkout)=$&v80 rise=1 from=buf_r20
meas tran buf_f80 when v(clkout)=$&v80 fall=2 from=15n
meas tran buf_f20 when v(clkout)=$&v20 fall=1 from=buf_f80
let buf_rise = buf_r80 - buf_r20
let buf_fall = buf_f20 - buf_f80
print buf_rise buf_fall

* Division by 4 after the first and the second release, and the restart
meas tran cnt_a when v(cnt_clk)=$&vmid rise=2 from=6n
meas tran cnt_b when v(cnt_clk)=$&vmid rise=4 from=6n
meas tran clk_a when v(clk)=$&vmid rise=1 from=cnt_a
meas tran clk_b when v(clk)=$&vmid rise=9 from=cnt_a
let ratio_first = 4*(cnt_b - cnt_a)/(clk_b - clk_a)
meas tran cnt_c when v(cnt_clk)=$&vmid rise=1 from=40n
meas tran cnt_d when v(cnt_clk)=$&vmid rise=3 from=40n
meas tran clk_c when v(clk)=$&vmid rise=1 from=cnt_c
meas tran clk_d when v(clk)=$&vmid rise=9 from=cnt_c
let ratio_second = 4*(cnt_d - cnt_c)/(clk_d - clk_c)
print ratio_first ratio_second
meas tran cnt_stopped max v(cnt_clk) from=37n to=40n
meas tran half_stopped max v(half) from=37n to=40n
meas tran cnt_first when v(cnt_clk)=$&vmid rise=1 from=40n
meas tran release when v(stop)=$&vmid fall=1 from=39n
meas tran clk_release when v(clk)=$&vmid fall=1 from=release
let restart_periods = (cnt_first - clk_release)/((clk_d - clk_c)/8)
print restart_periods
meas tran cnt_low min v(cnt_clk) from=20n to=35n
meas tran cnt_high max v(cnt_clk) from=20n to=35n

* Supply currents
meas tran i_level avg i(vdd_level) from=15n to=35n
meas tran i_buffer avg i(vdd_buffer) from=15n to=35n
meas tran i_divider avg i(vdd_divider) from=15n to=35n
meas tran i_divider_stopped avg i(vdd_divider) from=37n to=40n
.endc
.end
