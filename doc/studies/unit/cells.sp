* MCML unit cells

* Build the ideal replica bias
.subckt bias vrfp vrfn vddb vss
ibias vddb vrfn dc {iref}
xdiode vrfn vrfn vss vss sg13_lv_nmos w={wtail/5} l={ltail}
xload replica vrfp vddb vddb sg13_lv_pmos w={wload} l={lload}
xupper replica vddb stack vss sg13_lv_nmos w={wpair} l={lpair}
xlower stack vddb tail vss sg13_lv_nmos w={wpair} l={lpair}
xtail tail vrfn vss vss sg13_lv_nmos w={wtail} l={ltail} ng={ngtail}
btarget target vss v=v(vddb)-swing

* Clamp the amplifier output, because an unbounded one drives the PSP
* models to NaN during gmin stepping.
bamp vrfp vss v=max(-0.3, min(v(vddb), 1e4*(v(replica)-v(target))))
.ends

* Build the gated buffer
.subckt buf a a_n y y_n sleepb vrfp vrfn vdd vss
xg1 vp sleepb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xg2 vp sleepb vrfp vss sg13_lv_nmos w=0.5u l=0.13u
xp1 y_n vp vdd vdd sg13_lv_pmos w={wload} l={lload}
xp2 y vp vdd vdd sg13_lv_pmos w={wload} l={lload}
xm1 y_n a cs vss sg13_lv_nmos w={wpair} l={lpair}
xm2 y a_n cs vss sg13_lv_nmos w={wpair} l={lpair}
xtail cs vrfn vss vss sg13_lv_nmos w={wtail} l={ltail} ng={ngtail}
.ends

* Build the series-gated AND2
.subckt and2 a a_n b b_n y y_n sleepb vrfp vrfn vdd vss
xg1 vp sleepb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xg2 vp sleepb vrfp vss sg13_lv_nmos w=0.5u l=0.13u
xp1 y_n vp vdd vdd sg13_lv_pmos w={wload} l={lload}
xp2 y vp vdd vdd sg13_lv_pmos w={wload} l={lload}
xm3 y_n a mid vss sg13_lv_nmos w={wpair} l={lpair}
xm4 y a_n mid vss sg13_lv_nmos w={wpair} l={lpair}
xm1 mid b cs vss sg13_lv_nmos w={wpair} l={lpair}
xm2 y b_n cs vss sg13_lv_nmos w={wpair} l={lpair}
xtail cs vrfn vss vss sg13_lv_nmos w={wtail} l={ltail} ng={ngtail}
.ends
