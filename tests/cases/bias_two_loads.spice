* bias cell with two replica loads, which the loop opener refuses
.subckt mcml_bias_1 IREF SLEEPB VRFP VRFN VDD VSS
X0 rep VRFP VDD VDD sg13_lv_pmos w=0.8u l=0.13u
X1 VDD VRFP rep VDD sg13_lv_pmos w=0.8u l=0.13u
.ends
