* DCO current DAC

.subckt dco_dac vdd vbp vbc enb cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vring

* base, 384 units
* The base takes no part in any step, so its sources share one instance and one mismatch draw.
xsb src_b vbp vdd vdd sg13_lv_pmos w=2u l=8u m=384 ; 16 um2 a unit keeps sigma near 1.1% at 0.1 uA and -40 C
xeb cas_b enb src_b vdd sg13_lv_pmos w=0.5u l=0.13u m=384 ; switch on the supply side for full gate drive
xcb vring vbc cas_b vdd sg13_lv_pmos w=2u l=0.5u m=384 ; short and wide, saturates near 0.1 V

* binary bits
* The kit draws width and length errors once per instance, so every group of 16 sources is an instance of its own.
* Switch and cascode errors barely move a bit's current, so each bit has one of each. The enb switch keeps a
* disabled DAC off whatever the code.

* bit 7, 8 groups of 16
xs7a src_7 vbp vdd vdd sg13_lv_pmos w=2u l=8u m=16
xs7b src_7 vbp vdd vdd sg13_lv_pmos w=2u l=8u m=16
xs7c src_7 vbp vdd vdd sg13_lv_pmos w=2u l=8u m=16
xs7d src_7 vbp vdd vdd sg13_lv_pmos w=2u l=8u m=16
xs7e src_7 vbp vdd vdd sg13_lv_pmos w=2u l=8u m=16
xs7f src_7 vbp vdd vdd sg13_lv_pmos w=2u l=8u m=16
xs7g src_7 vbp vdd vdd sg13_lv_pmos w=2u l=8u m=16
xs7h src_7 vbp vdd vdd sg13_lv_pmos w=2u l=8u m=16
xe7 en_7 enb src_7 vdd sg13_lv_pmos w=0.5u l=0.13u m=128
xw7 cas_7 cb7 en_7 vdd sg13_lv_pmos w=0.5u l=0.13u m=128
xc7 vring vbc cas_7 vdd sg13_lv_pmos w=2u l=0.5u m=128

* bit 6, 4 groups of 16
xs6a src_6 vbp vdd vdd sg13_lv_pmos w=2u l=8u m=16
xs6b src_6 vbp vdd vdd sg13_lv_pmos w=2u l=8u m=16
xs6c src_6 vbp vdd vdd sg13_lv_pmos w=2u l=8u m=16
xs6d src_6 vbp vdd vdd sg13_lv_pmos w=2u l=8u m=16
xe6 en_6 enb src_6 vdd sg13_lv_pmos w=0.5u l=0.13u m=64
xw6 cas_6 cb6 en_6 vdd sg13_lv_pmos w=0.5u l=0.13u m=64
xc6 vring vbc cas_6 vdd sg13_lv_pmos w=2u l=0.5u m=64

* bit 5, 2 groups of 16
xs5a src_5 vbp vdd vdd sg13_lv_pmos w=2u l=8u m=16
xs5b src_5 vbp vdd vdd sg13_lv_pmos w=2u l=8u m=16
xe5 en_5 enb src_5 vdd sg13_lv_pmos w=0.5u l=0.13u m=32
xw5 cas_5 cb5 en_5 vdd sg13_lv_pmos w=0.5u l=0.13u m=32
xc5 vring vbc cas_5 vdd sg13_lv_pmos w=2u l=0.5u m=32

* bit 4
xs4 src_4 vbp vdd vdd sg13_lv_pmos w=2u l=8u m=16
xe4 en_4 enb src_4 vdd sg13_lv_pmos w=0.5u l=0.13u m=16
xw4 cas_4 cb4 en_4 vdd sg13_lv_pmos w=0.5u l=0.13u m=16
xc4 vring vbc cas_4 vdd sg13_lv_pmos w=2u l=0.5u m=16

* bit 3
xs3 src_3 vbp vdd vdd sg13_lv_pmos w=2u l=8u m=8
xe3 en_3 enb src_3 vdd sg13_lv_pmos w=0.5u l=0.13u m=8
xw3 cas_3 cb3 en_3 vdd sg13_lv_pmos w=0.5u l=0.13u m=8
xc3 vring vbc cas_3 vdd sg13_lv_pmos w=2u l=0.5u m=8

* bit 2
xs2 src_2 vbp vdd vdd sg13_lv_pmos w=2u l=8u m=4
xe2 en_2 enb src_2 vdd sg13_lv_pmos w=0.5u l=0.13u m=4
xw2 cas_2 cb2 en_2 vdd sg13_lv_pmos w=0.5u l=0.13u m=4
xc2 vring vbc cas_2 vdd sg13_lv_pmos w=2u l=0.5u m=4

* bit 1
xs1 src_1 vbp vdd vdd sg13_lv_pmos w=2u l=8u m=2
xe1 en_1 enb src_1 vdd sg13_lv_pmos w=0.5u l=0.13u m=2
xw1 cas_1 cb1 en_1 vdd sg13_lv_pmos w=0.5u l=0.13u m=2
xc1 vring vbc cas_1 vdd sg13_lv_pmos w=2u l=0.5u m=2

* bit 0
xs0 src_0 vbp vdd vdd sg13_lv_pmos w=2u l=8u m=1
xe0 en_0 enb src_0 vdd sg13_lv_pmos w=0.5u l=0.13u m=1
xw0 cas_0 cb0 en_0 vdd sg13_lv_pmos w=0.5u l=0.13u m=1
xc0 vring vbc cas_0 vdd sg13_lv_pmos w=2u l=0.5u m=1

.ends dco_dac
