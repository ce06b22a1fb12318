* known_buf schematic, written by tcl/loop/netlist.tcl from tests/cases/known_buf.tcl
.SUBCKT known_buf A A_N Y Y_N SLEEPB VRFP VRFN VDD VSS
*.PININFO A:I A_N:I Y:O Y_N:O SLEEPB:I VRFP:I VRFN:I VDD:B VSS:B
MG1 VP SLEEPB VDD VDD sg13_lv_pmos w=0.4u l=0.13u
MG2 VP SLEEPB VRFP VSS sg13_lv_nmos w=0.4u l=0.13u
MP1_1 Y_N VP VDD VDD sg13_lv_pmos w=0.8u l=0.13u
MP2_1 Y VP VDD VDD sg13_lv_pmos w=0.8u l=0.13u
MT1_1 CS VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
MT1_2 CS VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
MT1_3 CS VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
MT1_4 CS VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
MM1_1 Y_N A CS VSS sg13_lv_nmos w=0.6u l=0.15u
MM2_1 Y A_N CS VSS sg13_lv_nmos w=0.6u l=0.15u
MM1_2 Y_N A CS VSS sg13_lv_nmos w=0.6u l=0.15u
MM2_2 Y A_N CS VSS sg13_lv_nmos w=0.6u l=0.15u
.ENDS known_buf
