.subckt lna_mux VDD VSS VDET IREP TEST SW_DET SW_REP

* Each source reaches TEST through a T-switch: two transmission gates in series with
* their middle node held at VSS while the switch is open. Open, the source-side gate
* leaks into that node and the shunt carries it away, and the pin-side gate has only
* TEST's own voltage across it. One gate alone leaked about 18 nA from VDET (0.7 V)
* and the replica's output into the tester's 1 MOhm at ff, 1.08 V, 105 C, 18 mV
* against the whole run's 10 mV (review E5). Each gate is twice the width of the one
* gate it replaces, so the closed switch keeps its resistance.

* DETECTOR SWITCH
* VDET, the detector's follower, sits at 0.6-0.75 V; the PMOS carries it at ss_cold
XIND SW_DETB SW_DET VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XINDP SW_DETB SW_DET VDD VDD sg13_lv_pmos w=1u l=0.13u
XMND1 VDET SW_DET DMID VSS sg13_lv_nmos w=8u l=0.13u
XMPD1 VDET SW_DETB DMID VDD sg13_lv_pmos w=16u l=0.13u
XMND2 DMID SW_DET TEST VSS sg13_lv_nmos w=8u l=0.13u
XMPD2 DMID SW_DETB TEST VDD sg13_lv_pmos w=16u l=0.13u
* Shunt: carries nA of leakage only, so one small device
XMSD DMID SW_DETB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* REPLICA SWITCH
* The tester forces 0.30 V and reads current; the two gates in series keep the drop
* near 10 mV at 55 uA, as one 4 um gate did
XINR SW_REPB SW_REP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XINRP SW_REPB SW_REP VDD VDD sg13_lv_pmos w=1u l=0.13u
XMNR1 IREP SW_REP RMID VSS sg13_lv_nmos w=8u l=0.13u
XMPR1 IREP SW_REPB RMID VDD sg13_lv_pmos w=16u l=0.13u
XMNR2 RMID SW_REP TEST VSS sg13_lv_nmos w=8u l=0.13u
XMPR2 RMID SW_REPB TEST VDD sg13_lv_pmos w=16u l=0.13u
XMSR RMID SW_REPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends lna_mux
