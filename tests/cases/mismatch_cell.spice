* mcml_bias_1 with one extracted device a group, for the mismatch tests
.subckt mcml_bias_1 IREF SLEEPB VRFP VRFN VDD VSS
* X90 VDD VRFP VDD VDD sg13_lv_pmos w=1u l=5u
X0 IREF IREF ns VSS sg13_lv_nmos w=0.67u l=1u
X1 ns IREF pg VSS sg13_lv_nmos w=0.67u l=1u
X2 VDD pg pg VDD sg13_lv_pmos w=1u l=0.5u
X3 VRFN pg VDD VDD sg13_lv_pmos w=1u l=0.5u
X4 VSS VRFN VRFN VSS sg13_lv_nmos w=0.5u l=0.5u
X5 ref VRFN VSS VSS sg13_lv_nmos w=0.4u l=0.5u
X6 VDD net_r VSS rppd w=0.5u l=9.05u
X7 net_r ref VSS rppd w=0.5u l=9.05u
X8 VDD rep reps VSS sg13_lv_nmos w=0.67u l=1u
X9 reps VRFN VSS VSS sg13_lv_nmos w=0.4u l=1u
X10 tl reps da VDD sg13_lv_pmos w=1u l=0.5u
X11 ms da da VSS sg13_lv_nmos w=0.67u l=1u
X12 VDD pb tl VDD sg13_lv_pmos w=1u l=0.5u
X13 rep VRFP VDD VDD sg13_lv_pmos w=0.8u l=0.13u
X14 VDD VRFP VDD VDD sg13_lv_pmos
+ w=1u l=5u
x1 rep VRFP VDD VSS mcml_buf_1
.ends mcml_bias_1
