* Reference current source of the bias fixture
*
* IREF comes from a PMOS mirror of an ideal 10 uA on a supply of its own.
* The mirror has the compliance of a real reference, so its current stops
* when the bias cell blocks IREF in deep sleep, and the current of the
* reference's own diode is never counted as the bias cell's.
.subckt mcml_bias_reference IREF SUP VSS vdd=1.2

* Give the reference its own supply
vsup SUP VSS {vdd}

* Mirror an ideal 10 uA into IREF
iset diode VSS 10u
xdiode diode diode SUP SUP sg13_lv_pmos w=8u l=2u
xout IREF diode SUP SUP sg13_lv_pmos w=8u l=2u
.ends mcml_bias_reference
