* Ideal replica bias fixture for MCML cells
*
* VRFN comes from an ideal 10 uA IREF into a mirror device one fifth of the
* unit tail. VRFP comes from an ideal amplifier that holds a replica unit
* with a two-level stack of fully switched devices one swing below its own
* supply. The fixture has its own supply, so its current is not the cell's.
.subckt mcml_bias_ideal VRFP VRFN VSS vdd=1.2 swing=0.4

* Give the fixture its own supply
vsup sup VSS {vdd}

* Mirror IREF into VRFN
iref sup VRFN 10u
xref VRFN VRFN VSS VSS sg13_lv_nmos w=0.4u l=0.5u

* Draw the replica unit
xload rep VRFP sup sup sg13_lv_pmos w=0.8u l=0.13u
xup1 rep sup mid VSS sg13_lv_nmos w=0.5u l=0.13u
xup2 rep sup mid VSS sg13_lv_nmos w=0.5u l=0.13u
xup3 rep sup mid VSS sg13_lv_nmos w=0.5u l=0.13u
xup4 rep sup mid VSS sg13_lv_nmos w=0.5u l=0.13u
xlo1 mid sup cs VSS sg13_lv_nmos w=0.5u l=0.13u
xlo2 mid sup cs VSS sg13_lv_nmos w=0.5u l=0.13u
xlo3 mid sup cs VSS sg13_lv_nmos w=0.5u l=0.13u
xlo4 mid sup cs VSS sg13_lv_nmos w=0.5u l=0.13u
xtail1 cs VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xtail2 cs VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xtail3 cs VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xtail4 cs VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.5u

* Hold the replica one swing below the supply
*
* The amplifier's output is bounded by the rails with a tanh, because an
* unbounded ideal gain lets the operating point settle at a VRFP of tens
* of volts, where the load's gate current holds the replica up. Its pole
* of 1 us keeps the loop stable in a transient and makes VRFP stiff.
bamp drive VSS v = vdd / 2 * (1 + tanh(5000 * (v(rep) - (vdd - swing))))
rout drive VRFP 1k
cout VRFP VSS 1n
.ends mcml_bias_ideal
