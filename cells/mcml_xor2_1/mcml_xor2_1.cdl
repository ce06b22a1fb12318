* mcml_xor2_1 schematic, written by tcl/loop/netlist.tcl from cells/mcml_xor2_1/mcml_xor2_1.tcl
.SUBCKT mcml_xor2_1 A A_N B B_N Y Y_N SLEEPB VRFP VRFN VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O SLEEPB:I VRFP:I VRFN:I VDD:B VSS:B
MG1_1 VP SLEEPB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
MG2_1 VP SLEEPB VRFP VSS sg13_lv_nmos w=0.5u l=0.13u
MP1_1 Y_N VP VDD VDD sg13_lv_pmos w=0.8u l=0.13u
MP2_1 Y VP VDD VDD sg13_lv_pmos w=0.8u l=0.13u
MMA1_1 Y A MIDB VSS sg13_lv_nmos w=0.5u l=0.13u
MMA1_2 Y A MIDB VSS sg13_lv_nmos w=0.5u l=0.13u
MMA1_3 Y A MIDB VSS sg13_lv_nmos w=0.5u l=0.13u
MMA1_4 Y A MIDB VSS sg13_lv_nmos w=0.5u l=0.13u
MMAN1_1 Y_N A_N MIDB VSS sg13_lv_nmos w=0.5u l=0.13u
MMAN1_2 Y_N A_N MIDB VSS sg13_lv_nmos w=0.5u l=0.13u
MMAN1_3 Y_N A_N MIDB VSS sg13_lv_nmos w=0.5u l=0.13u
MMAN1_4 Y_N A_N MIDB VSS sg13_lv_nmos w=0.5u l=0.13u
MMA2_1 Y_N A MIDBN VSS sg13_lv_nmos w=0.5u l=0.13u
MMA2_2 Y_N A MIDBN VSS sg13_lv_nmos w=0.5u l=0.13u
MMA2_3 Y_N A MIDBN VSS sg13_lv_nmos w=0.5u l=0.13u
MMA2_4 Y_N A MIDBN VSS sg13_lv_nmos w=0.5u l=0.13u
MMAN2_1 Y A_N MIDBN VSS sg13_lv_nmos w=0.5u l=0.13u
MMAN2_2 Y A_N MIDBN VSS sg13_lv_nmos w=0.5u l=0.13u
MMAN2_3 Y A_N MIDBN VSS sg13_lv_nmos w=0.5u l=0.13u
MMAN2_4 Y A_N MIDBN VSS sg13_lv_nmos w=0.5u l=0.13u
MMB_1 MIDB B CS VSS sg13_lv_nmos w=0.5u l=0.13u
MMB_2 MIDB B CS VSS sg13_lv_nmos w=0.5u l=0.13u
MMB_3 MIDB B CS VSS sg13_lv_nmos w=0.5u l=0.13u
MMB_4 MIDB B CS VSS sg13_lv_nmos w=0.5u l=0.13u
MMBN_1 MIDBN B_N CS VSS sg13_lv_nmos w=0.5u l=0.13u
MMBN_2 MIDBN B_N CS VSS sg13_lv_nmos w=0.5u l=0.13u
MMBN_3 MIDBN B_N CS VSS sg13_lv_nmos w=0.5u l=0.13u
MMBN_4 MIDBN B_N CS VSS sg13_lv_nmos w=0.5u l=0.13u
MTAIL_1 CS VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
MTAIL_2 CS VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
MTAIL_3 CS VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
MTAIL_4 CS VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
.ENDS mcml_xor2_1
