* mcml_bias_1 schematic, written by tcl/loop/netlist.tcl from cells/mcml_bias_1/mcml_bias_1.tcl
.SUBCKT mcml_bias_1 IREF SLEEPB VRFP VRFN VDD VSS
*.PININFO IREF:I SLEEPB:I VRFP:O VRFN:O VDD:B VSS:B
MINVP_1 SLEEP SLEEPB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
MINVN_1 SLEEP SLEEPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MREFD_1 IREF IREF NS VSS sg13_lv_nmos w=0.67u l=1u
MFOOT_1 NS SLEEPB VSS VSS sg13_lv_nmos w=0.67u l=0.13u
MFOOT_2 NS SLEEPB VSS VSS sg13_lv_nmos w=0.67u l=0.13u
MFOOT_3 NS SLEEPB VSS VSS sg13_lv_nmos w=0.67u l=0.13u
MUPN_1 PG IREF NS VSS sg13_lv_nmos w=0.67u l=1u
MUPD_1 PG PG VDD VDD sg13_lv_pmos w=1u l=0.5u
MUPS_1 VRFN PG VDD VDD sg13_lv_pmos w=1u l=0.5u
MUPS_2 VRFN PG VDD VDD sg13_lv_pmos w=1u l=0.5u
MUPS_3 VRFN PG VDD VDD sg13_lv_pmos w=1u l=0.5u
MUPS_4 VRFN PG VDD VDD sg13_lv_pmos w=1u l=0.5u
MUPS_5 VRFN PG VDD VDD sg13_lv_pmos w=1u l=0.5u
MPGOFF_1 PG SLEEPB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
MVRFND_1 VRFN VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
MVRFND_2 VRFN VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
MVRFND_3 VRFN VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
MVRFND_4 VRFN VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
MVRFNOFF_1 VRFN SLEEP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MLOAD_1 REP VRFP VDD VDD sg13_lv_pmos w=0.8u l=0.13u
MUPPER_1 REP VDD MID VSS sg13_lv_nmos w=0.5u l=0.13u
MUPPER_2 REP VDD MID VSS sg13_lv_nmos w=0.5u l=0.13u
MUPPER_3 REP VDD MID VSS sg13_lv_nmos w=0.5u l=0.13u
MUPPER_4 REP VDD MID VSS sg13_lv_nmos w=0.5u l=0.13u
MLOWER_1 MID VDD CS VSS sg13_lv_nmos w=0.5u l=0.13u
MLOWER_2 MID VDD CS VSS sg13_lv_nmos w=0.5u l=0.13u
MLOWER_3 MID VDD CS VSS sg13_lv_nmos w=0.5u l=0.13u
MLOWER_4 MID VDD CS VSS sg13_lv_nmos w=0.5u l=0.13u
MTAIL_1 CS VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
MTAIL_2 CS VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
MTAIL_3 CS VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
MTAIL_4 CS VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XR1 VDD REF VSS rppd w=0.5u l=18.1u
MREFSINK_1 REF VRFN VSS VSS sg13_lv_nmos w=0.4u l=0.5u
MREFSINK_2 REF VRFN VSS VSS sg13_lv_nmos w=0.4u l=0.5u
MREFSINK_3 REF VRFN VSS VSS sg13_lv_nmos w=0.4u l=0.5u
MREFSINK_4 REF VRFN VSS VSS sg13_lv_nmos w=0.4u l=0.5u
MREPF_1 VDD REP REPS VSS sg13_lv_nmos w=0.67u l=0.5u
MREPF_2 VDD REP REPS VSS sg13_lv_nmos w=0.67u l=0.5u
MREFF_1 VDD REF REFS VSS sg13_lv_nmos w=0.67u l=0.5u
MREFF_2 VDD REF REFS VSS sg13_lv_nmos w=0.67u l=0.5u
MREPFS_1 REPS VRFN VSS VSS sg13_lv_nmos w=0.4u l=0.5u
MREFFS_1 REFS VRFN VSS VSS sg13_lv_nmos w=0.4u l=0.5u
MPBN_1 PB VRFN VSS VSS sg13_lv_nmos w=0.4u l=0.5u
MPBD_1 PB PB VDD VDD sg13_lv_pmos w=1u l=0.5u
MATAIL_1 TL PB VDD VDD sg13_lv_pmos w=1u l=0.5u
MATAIL_2 TL PB VDD VDD sg13_lv_pmos w=1u l=0.5u
MATAIL_3 TL PB VDD VDD sg13_lv_pmos w=1u l=0.5u
MATAIL_4 TL PB VDD VDD sg13_lv_pmos w=1u l=0.5u
MPAIRA_1 DA REPS TL VDD sg13_lv_pmos w=1u l=0.5u
MPAIRA_2 DA REPS TL VDD sg13_lv_pmos w=1u l=0.5u
MPAIRB_1 VRFP REFS TL VDD sg13_lv_pmos w=1u l=0.5u
MPAIRB_2 VRFP REFS TL VDD sg13_lv_pmos w=1u l=0.5u
MMIRD_1 DA DA MS VSS sg13_lv_nmos w=0.67u l=1u
MMIRD_2 DA DA MS VSS sg13_lv_nmos w=0.67u l=1u
MMIRD_3 DA DA MS VSS sg13_lv_nmos w=0.67u l=1u
MMIRD_4 DA DA MS VSS sg13_lv_nmos w=0.67u l=1u
MMIRD_5 DA DA MS VSS sg13_lv_nmos w=0.67u l=1u
MMIRD_6 DA DA MS VSS sg13_lv_nmos w=0.67u l=1u
MMIRO_1 VRFP DA MS VSS sg13_lv_nmos w=0.67u l=1u
MMIRO_2 VRFP DA MS VSS sg13_lv_nmos w=0.67u l=1u
MMIRO_3 VRFP DA MS VSS sg13_lv_nmos w=0.67u l=1u
MMIRO_4 VRFP DA MS VSS sg13_lv_nmos w=0.67u l=1u
MMIRO_5 VRFP DA MS VSS sg13_lv_nmos w=0.67u l=1u
MMIRO_6 VRFP DA MS VSS sg13_lv_nmos w=0.67u l=1u
MMIRSW_1 MS SLEEPB VSS VSS sg13_lv_nmos w=0.67u l=0.13u
MMIRSW_2 MS SLEEPB VSS VSS sg13_lv_nmos w=0.67u l=0.13u
MMIRSW_3 MS SLEEPB VSS VSS sg13_lv_nmos w=0.67u l=0.13u
MMIRSW_4 MS SLEEPB VSS VSS sg13_lv_nmos w=0.67u l=0.13u
MMIRSW_5 MS SLEEPB VSS VSS sg13_lv_nmos w=0.67u l=0.13u
MMIRSW_6 MS SLEEPB VSS VSS sg13_lv_nmos w=0.67u l=0.13u
MVRFPOFF_1 VRFP SLEEPB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
MPBOFF_1 PB SLEEPB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
MREPSOFF_1 REPS SLEEPB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
MREFSOFF_1 REFS SLEEPB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
MCAP_1 VDD VRFP VDD VDD sg13_lv_pmos w=1u l=5u
MCAP_2 VDD VRFP VDD VDD sg13_lv_pmos w=1u l=5u
MCAP_3 VDD VRFP VDD VDD sg13_lv_pmos w=1u l=5u
MCAP_4 VDD VRFP VDD VDD sg13_lv_pmos w=1u l=5u
.ENDS mcml_bias_1
