.subckt lna_mux VDD VSS VDET IREP TEST SW_DET SW_REP

* DETECTOR SWITCH
* VDET, the detector's follower, sits at 0.6-0.75 V; the PMOS carries it at ss_cold
XIND SW_DETB SW_DET VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XINDP SW_DETB SW_DET VDD VDD sg13_lv_pmos w=1u l=0.13u
XMND VDET SW_DET TEST VSS sg13_lv_nmos w=4u l=0.13u
XMPD VDET SW_DETB TEST VDD sg13_lv_pmos w=8u l=0.13u

* REPLICA SWITCH
* The tester forces 0.30 V and reads current; 4 um keeps the drop near 10 mV at 55 uA
XINR SW_REPB SW_REP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XINRP SW_REPB SW_REP VDD VDD sg13_lv_pmos w=1u l=0.13u
XMNR IREP SW_REP TEST VSS sg13_lv_nmos w=4u l=0.13u
XMPR IREP SW_REPB TEST VDD sg13_lv_pmos w=8u l=0.13u

.ends lna_mux
