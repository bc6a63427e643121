* DAC bias with range trim

.subckt ilcm_bias vdd vss ibias trim0 trim1 trim2 trim3 vbp vbc

* input diode
xnd ibias ibias vss vss sg13_lv_nmos w=0.5u l=2u m=40 ; 40 trim units share the 20 uA, 0.5 uA each

* vbp branch, 6 fixed units plus binary trim, each unit sixteen mirror devices
* Sixteen times the unit current lets vbp settle from a TRIM change, or from 64 units switching, with a time constant near 0.15 us
* against the 170 pF of DAC gates.
xnf0 f0 ibias vss vss sg13_lv_nmos w=0.5u l=2u m=96 ; 6 fixed units, so the largest step is 1/7
xsf0 vbp vdd f0 vss sg13_lv_nmos w=0.5u l=0.13u m=96 ; always on, matches the trim switches
xnt00 t00 ibias vss vss sg13_lv_nmos w=0.5u l=2u m=16
xst00 vbp trim0 t00 vss sg13_lv_nmos w=0.5u l=0.13u m=16
xnt01 t01 ibias vss vss sg13_lv_nmos w=0.5u l=2u m=32
xst01 vbp trim1 t01 vss sg13_lv_nmos w=0.5u l=0.13u m=32
xnt02 t02 ibias vss vss sg13_lv_nmos w=0.5u l=2u m=64
xst02 vbp trim2 t02 vss sg13_lv_nmos w=0.5u l=0.13u m=64
xnt03 t03 ibias vss vss sg13_lv_nmos w=0.5u l=2u m=128
xst03 vbp trim3 t03 vss sg13_lv_nmos w=0.5u l=0.13u m=128

* vbp reference, 384 DAC units with switch and cascode
* The gate is taken from the cascode drain, so the reference source sees the same drain voltage as the DAC sources.
xpr sr vbp vdd vdd sg13_lv_pmos w=2u l=8u m=384 ; 384 units, 0.14 to 0.49 uA a unit over the trim
xpsr cr vss sr vdd sg13_lv_pmos w=0.5u l=0.13u m=384
xpcr vbp vbc cr vdd sg13_lv_pmos w=2u l=0.5u m=384

* vbc branch, same trim and current as vbp
* The cascode gates couple vring onto vbc, so vbc carries the vbp branch's current and recovers within tens of ns.
xnf1 g0 ibias vss vss sg13_lv_nmos w=0.5u l=2u m=96
xsf1 vbc vdd g0 vss sg13_lv_nmos w=0.5u l=0.13u m=96
xnt10 t10 ibias vss vss sg13_lv_nmos w=0.5u l=2u m=16
xst10 vbc trim0 t10 vss sg13_lv_nmos w=0.5u l=0.13u m=16
xnt11 t11 ibias vss vss sg13_lv_nmos w=0.5u l=2u m=32
xst11 vbc trim1 t11 vss sg13_lv_nmos w=0.5u l=0.13u m=32
xnt12 t12 ibias vss vss sg13_lv_nmos w=0.5u l=2u m=64
xst12 vbc trim2 t12 vss sg13_lv_nmos w=0.5u l=0.13u m=64
xnt13 t13 ibias vss vss sg13_lv_nmos w=0.5u l=2u m=128
xst13 vbc trim3 t13 vss sg13_lv_nmos w=0.5u l=0.13u m=128

* cascode gate diode
* Sized so the DAC sources keep about 0.15 V across them at the top trim, which puts the 1% compression point near 0.19 V below VDD at ss and -40 C.
xpc vbc vbc vdd vdd sg13_lv_pmos w=2u l=1u m=16

* gate decoupling to the supply
xcbp vdd vbp cap_cmim w=36u l=36u ; 2 pF, beside tens of pF of DAC gates
xcbc vdd vbc cap_cmim w=36u l=36u ; 2 pF holds vbc to the supply

.ends ilcm_bias
