* bias cell with one replica load, for the loop opener
.subckt mcml_bias_1 IREF SLEEPB VRFP VRFN VDD VSS
X0 rep VRFP VDD VDD sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=0.8u l=0.13u
X1 VRFP SLEEPB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X2 VDD VRFP VDD VDD sg13_lv_pmos w=1u l=5u
X3 rep VDD mid VSS sg13_lv_nmos w=0.5u
+ l=0.13u
.ends
.subckt mcml_buf_1 A A_N Y Y_N SLEEPB VRFP VRFN VDD VSS
X0 Y VRFP VDD VDD sg13_lv_pmos w=0.8u l=0.13u
.ends
