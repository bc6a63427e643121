* DAC bias with range trim

.subckt ilcm_bias vdd vss ibias trim0 trim1 trim2 trim3 vbp vbc

* input diode
xnd ibias ibias vss vss sg13_lv_nmos w=0.5u l=2u m=53 ; 0.38 uA a device, which puts N = 16 at tt near TRIM 10

* vbp branch, 5.5 fixed units plus binary trim, each unit sixteen mirror devices
* Sixteen times the unit current lets vbp settle from a TRIM change, or from 64 units switching, with a time constant near 0.2 us
* against the 170 pF of DAC gates.
xnf0 f0 ibias vss vss sg13_lv_nmos w=0.5u l=2u m=88 ; 5.5 fixed units, so the largest step is 18%
xsf0 vbp vdd f0 vss sg13_lv_nmos w=0.5u l=0.13u m=88 ; always on, matches the trim switches
xnt00 t00 ibias vss vss sg13_lv_nmos w=0.5u l=2u m=16
xst00 vbp trim0 t00 vss sg13_lv_nmos w=0.5u l=0.13u m=16
xnt01 t01 ibias vss vss sg13_lv_nmos w=0.5u l=2u m=32
xst01 vbp trim1 t01 vss sg13_lv_nmos w=0.5u l=0.13u m=32
xnt02 t02 ibias vss vss sg13_lv_nmos w=0.5u l=2u m=64
xst02 vbp trim2 t02 vss sg13_lv_nmos w=0.5u l=0.13u m=64
xnt03 t03 ibias vss vss sg13_lv_nmos w=0.5u l=2u m=128
xst03 vbp trim3 t03 vss sg13_lv_nmos w=0.5u l=0.13u m=128

* vbp reference, 384 DAC units with their cascode
* The gate is taken from the cascode drain, so the reference source sees the same drain voltage as the DAC sources.
xpr cr vbp vdd vdd sg13_lv_pmos w=4u l=5u m=384 ; 384 DAC units
xpcr vbp vbc cr vdd sg13_lv_pmos w=2u l=0.3u m=384 ; the DAC cascode

* vbc branch, same trim and current as vbp
* The cascode gates couple vring onto vbc, so vbc carries the vbp branch's current and recovers within tens of ns.
xnf1 g0 ibias vss vss sg13_lv_nmos w=0.5u l=2u m=88
xsf1 vbc vdd g0 vss sg13_lv_nmos w=0.5u l=0.13u m=88
xnt10 t10 ibias vss vss sg13_lv_nmos w=0.5u l=2u m=16
xst10 vbc trim0 t10 vss sg13_lv_nmos w=0.5u l=0.13u m=16
xnt11 t11 ibias vss vss sg13_lv_nmos w=0.5u l=2u m=32
xst11 vbc trim1 t11 vss sg13_lv_nmos w=0.5u l=0.13u m=32
xnt12 t12 ibias vss vss sg13_lv_nmos w=0.5u l=2u m=64
xst12 vbc trim2 t12 vss sg13_lv_nmos w=0.5u l=0.13u m=64
xnt13 t13 ibias vss vss sg13_lv_nmos w=0.5u l=2u m=128
xst13 vbc trim3 t13 vss sg13_lv_nmos w=0.5u l=0.13u m=128

* cascode gate diode
* The diode is the DAC cascode at 24 times its current density, so the DAC sources keep about 0.14 V (tt), just
* above their vdsat, and every mV left goes to the cascodes.
xpc vbc vbc vdd vdd sg13_lv_pmos w=2u l=0.3u m=16 ; 24 cascode units of current in each

* gate decoupling to the supply
xcbp vdd vbp cap_cmim w=36u l=36u ; 2 pF, beside tens of pF of DAC gates
xcbc vdd vbc cap_cmim w=36u l=36u ; 2 pF holds vbc to the supply

.ends ilcm_bias
