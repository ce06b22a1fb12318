* A level shifter whose nets and model run onto a continuation line
.subckt mismatch_continued VDD rep reps VSS
X1 VDD rep
+ reps VSS sg13_lv_nmos w=0.67u l=1u
.ends mismatch_continued
