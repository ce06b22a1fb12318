* bias cell whose replica load has lost its gate, which the loop opener refuses
.subckt mcml_bias_1 IREF SLEEPB VRFP VRFN VDD VSS
X0 rep VDD VDD VDD sg13_lv_pmos w=0.8u l=0.13u
.ends
