* known_and2 schematic, written by tcl/loop/netlist.tcl from tests/cases/known_and2.tcl
.SUBCKT known_and2 A A_N B B_N Y Y_N SLEEPB VRFP VRFN VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O SLEEPB:I VRFP:I VRFN:I VDD:B VSS:B
MG1_1 VP SLEEPB VDD VDD sg13_lv_pmos w=0.4u l=0.13u
MG2_1 VP SLEEPB VRFP VSS sg13_lv_nmos w=0.5u l=0.13u
MP1_1 Y_N VP VDD VDD sg13_lv_pmos w=0.8u l=0.13u
MP2_1 Y VP VDD VDD sg13_lv_pmos w=0.8u l=0.13u
MMA_1 Y_N A MID VSS sg13_lv_nmos w=0.6u l=0.15u
MMA_2 Y_N A MID VSS sg13_lv_nmos w=0.6u l=0.15u
MMAN_1 Y A_N MID VSS sg13_lv_nmos w=0.6u l=0.15u
MMAN_2 Y A_N MID VSS sg13_lv_nmos w=0.6u l=0.15u
MMD_1 Y VDD MIDN VSS sg13_lv_nmos w=0.6u l=0.15u
MMD_2 Y VDD MIDN VSS sg13_lv_nmos w=0.6u l=0.15u
MMB_1 MID B CS VSS sg13_lv_nmos w=0.5u l=0.13u
MMB_2 MID B CS VSS sg13_lv_nmos w=0.5u l=0.13u
MMBN_1 MIDN B_N CS VSS sg13_lv_nmos w=0.5u l=0.13u
MMBN_2 MIDN B_N CS VSS sg13_lv_nmos w=0.5u l=0.13u
MTAIL_1 CS VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
MTAIL_2 CS VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
MTAIL_3 CS VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
MTAIL_4 CS VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
.ENDS known_and2
