MCML unit sizing
================

The library unit is a MOS current-mode logic stage. A tail NMOS sinks the
unit current Iu from node CS, a differential pair steers it into one of two
load PMOS devices, and the loaded output falls from VDD by the swing of
0.40 V. Logic 1 is VDD and logic 0 is VDD - 0.40 V on both the inputs and the
outputs. The loads are biased from VP, and the tails from VRFN. Two gating
devices set VP. G1 (PMOS, gate SLEEPB) ties VP to VDD, and G2 (NMOS, gate
SLEEPB) passes VRFP to VP.

The gated buffer uses P1 (VDD to Y_N) and P2 (VDD to Y) as loads, M1 (gate A)
and M2 (gate A_N) as the pair on CS, and one tail, which gives Y = A. The
series-gated AND2 puts an upper pair (gate A and A_N) on the Y_N side of a
lower pair (gate B and B_N). The current reaches Y_N only when A and B are
both 1.

Unit sizes
----------

All devices are ``sg13_lv_nmos`` or ``sg13_lv_pmos`` from the SG13G2 PDK.
The provisional sizes came from single-device DC sweeps. The recommended sizes
are the result of this study and are explained under `Size changes`_.

.. list-table::
   :header-rows: 1

   * - Device
     - Gate
     - Provisional W / L (um)
     - Recommended W / L (um)
   * - Load PMOS, one per side
     - VP
     - 1.0 / 0.13
     - 0.8 / 0.13
   * - Input pair NMOS, each
     - inputs
     - 1.0 / 0.13
     - 2.0 / 0.13
   * - Tail NMOS
     - VRFN
     - 2.0 / 0.5
     - 2.0 / 0.5
   * - G1 PMOS, VDD to VP
     - SLEEPB
     - 0.5 / 0.13
     - 0.5 / 0.13
   * - G2 NMOS, VRFP to VP
     - SLEEPB
     - 0.5 / 0.13
     - 0.5 / 0.13

The unit current Iu is 50 uA, which is 5 x IREF with IREF = 10 uA.

Bias
----

VRFN comes from a diode-connected NMOS of W = 0.4 um and L = 0.5 um (one fifth
of the tail) that carries IREF. VRFP comes from an amplifier that holds the
output of a replica unit at VDD - 0.40 V. The replica contains one load PMOS,
two stacked NMOS of the pair's size with their gates at VDD, and one unit
tail. The stack matches the current path of a two-level cell. In the study the
amplifier is an ideal high-gain source and the bias runs from a separate
supply, which keeps its current out of the cell figures. When the pair width
changes, the replica stack is widened with it.

First-order sizing
------------------

**Load resistance.** The load must drop the swing at the unit current, so
R = 0.40 V / 50 uA = 8.0 kOhm. The replica sets VP until the load has this
resistance at the replica's current.

**Linear region.** The output level follows the current in proportion only if
the load stays in its linear region at the low level, which needs
VSD < VSG - \|Vth\|. With VSD = 0.40 V and VSG = VDD - VRFP this becomes
VRFP < VDD - \|Vth\| - 0.40 V. With the load thresholds of the provisional
run (0.427 V at tt and 0.422 V at ss) the bound is 0.373 V at tt and 0.258 V
at ss. The lower limit on VRFP is 0.10 V, and the load must therefore be sized
to put VRFP between 0.10 V and about 0.26 V at ss. A wider load lowers its VSG
and raises VRFP toward the upper bound.

**Tail overdrive.** The tail is five times the diode, and it mirrors
5 x 10 uA = 50 uA when its VDS equals the diode voltage. Its overdrive
VRFN - Vth is 0.283 V at tt and 0.368 V at ss, with a saturation voltage
(vdsat) of 0.254 V and 0.328 V. The tail's VDS is the CS voltage, which is the
high input level minus the pair's VGS. The tail must stay above vdsat in the
cells and in the replica, because the replica only sets the right load if the
cells carry the replica's current.

**Pair steering.** A square-law pair switches its whole current when the
input difference exceeds sqrt(2) x Vov, where Vov is the overdrive of the on
device at Iu. With the 1.0 um pair, Vov is 0.281 V at tt and 0.301 V at ss.
This gives sqrt(2) x Vov = 0.397 V and 0.426 V against a 0.40 V input, and the
steering is incomplete at ss. With the 2.0 um pair, Vov is 0.196 V and
0.201 V. Then sqrt(2) x Vov is 0.277 V and 0.285 V and the pair switches
fully.

Measured figures
----------------

The figures below are DC operating points from ngspice 45 at schematic level
with the PSP models of ``cornerMOSlv.lib``. The tt corner uses ``mos_tt`` at
VDD = 1.20 V and 25 C. The ss corner uses ``mos_ss`` at VDD = 1.08 V and
125 C. Each output of the cell under test is loaded with the inputs of two
buffers, and each cell in the decks contains a G1 and a G2. Threshold, vdsat
and overdrive are the ``vth``, ``vdss`` and ``vgt`` operating-point values of
the PSP device. The low-level figures of the load are those of P1 with A = 1.
P2 with A = 0 gives the same values.

The figures were produced by ``doc/studies/unit/run.sh``, run on 2026-12-22 at
09:16 UTC. Three size sets were run. *Provisional* uses the provisional sizes,
*wide pair* changes only the pair to W = 2.0 um, and *recommended* also
changes the load to W = 0.8 um.

.. list-table::
   :header-rows: 2

   * - Figure
     - Provisional
     -
     - Wide pair
     -
     - Recommended
     -
     - Limit
   * -
     - tt
     - ss
     - tt
     - ss
     - tt
     - ss
     -
   * - VRFP (V)
     - 0.388
     - 0.248
     - 0.379
     - 0.217
     - 0.326
     - 0.156
     - at least 0.10
   * - VRFN (V)
     - 0.574
     - 0.640
     - 0.574
     - 0.640
     - 0.574
     - 0.640
     -
   * - Buffer tail current (uA)
     - 48.4
     - 45.2
     - 49.8
     - 48.2
     - 49.8
     - 48.2
     -
   * - Replica tail current (uA)
     - 46.8
     - 40.7
     - 48.7
     - 46.3
     - 48.7
     - 46.3
     -
   * - Buffer tail VDS (V)
     - 0.418
     - 0.282
     - 0.502
     - 0.381
     - 0.503
     - 0.381
     -
   * - Replica tail VDS (V)
     - 0.331
     - 0.213
     - 0.435
     - 0.312
     - 0.435
     - 0.312
     -
   * - Tail vdsat (V)
     - 0.254
     - 0.328
     - 0.254
     - 0.328
     - 0.254
     - 0.328
     -
   * - Pair overdrive, on device (V)
     - 0.281
     - 0.301
     - 0.196
     - 0.202
     - 0.196
     - 0.201
     -
   * - Off-device current (% of tail)
     - 0.37
     - 1.38
     - 0.065
     - 0.25
     - 0.065
     - 0.25
     -
   * - Buffer swing, Y and Y_N (V)
     - 0.447
     - 0.556
     - 0.431
     - 0.452
     - 0.429
     - 0.447
     - 0.35 (tt) or 0.30 (ss) to 0.50
   * - Buffer high-level drop (mV)
     - 0.65
     - 2.74
     - 0.11
     - 0.50
     - 0.12
     - 0.53
     -
   * - Load \|Vth\| (V)
     - 0.427
     - 0.422
     - 0.427
     - 0.426
     - 0.430
     - 0.429
     -
   * - Load VSG - \|Vth\| (V)
     - 0.386
     - 0.410
     - 0.394
     - 0.437
     - 0.444
     - 0.495
     -
   * - Load vdsat (V)
     - 0.340
     - 0.370
     - 0.345
     - 0.388
     - 0.380
     - 0.428
     -
   * - Linear margin, VSG - \|Vth\| - VSD (V)
     - -0.061
     - -0.146
     - -0.037
     - -0.015
     - 0.016
     - 0.048
     - above 0
   * - Load VSD / ID at low level (kOhm)
     - 9.26
     - 12.5
     - 8.66
     - 9.40
     - 8.61
     - 9.29
     -
   * - VDD current awake (uA)
     - 48.4
     - 45.2
     - 49.8
     - 48.2
     - 49.8
     - 48.2
     -
   * - VDD current asleep (nA)
     - 0.092
     - 0.783
     - 0.092
     - 0.783
     - 0.078
     - 0.628
     -
   * - Sleep ratio
     - 1.9e-6
     - 1.7e-5
     - 1.8e-6
     - 1.6e-5
     - 1.6e-6
     - 1.3e-5
     - at most 1e-4
   * - AND2 swing, A B = 0 0 (V)
     - 0.452
     - 0.578
     - 0.432
     - 0.456
     - 0.429
     - 0.450
     - as buffer swing
   * - AND2 swing, A B = 0 1 (V)
     - 0.399
     - 0.406
     - 0.399
     - 0.399
     - 0.399
     - 0.399
     - as buffer swing
   * - AND2 swing, A B = 1 0 (V)
     - 0.449
     - 0.565
     - 0.431
     - 0.454
     - 0.429
     - 0.448
     - as buffer swing
   * - AND2 swing, A B = 1 1 (V)
     - 0.354
     - 0.347
     - 0.392
     - 0.381
     - 0.393
     - 0.383
     - as buffer swing
   * - AND2 high-level drop, A B = 1 1 (mV)
     - 6.9
     - 11.7
     - 1.1
     - 3.3
     - 1.2
     - 3.6
     -

The AND2 swing is that of the low output for each vector. Its inputs are
driven at the same levels as the buffer's, with no level shift between the
upper and the lower pair.

Sleep mode
----------

When you drive SLEEPB to 0, G1 pulls VP to VDD and G2 isolates VP from VRFP.
The loads then turn off. VP reaches VDD at both corners. The tail pulls both
outputs to within 5 uV of VSS (4.1 uV at most in the run), and a sleeping cell
therefore presents no valid MCML level to the cells it drives. The remaining
VDD current is the leakage of the loads and of G2. It gives a sleep ratio of
at most 1.7e-5 in the run, which meets the limit of 1e-4 with all three size
sets.

Size changes
------------

With the provisional sizes the buffer swing at ss is 0.556 V, and the AND2
swing at ss is 0.578 V (A B = 0 0) and 0.565 V (A B = 1 0). These exceed the
0.50 V limit. All other limits are met. The linear-region condition also
fails at both corners.

The cause is a difference in current between the cells and the replica. The
1.0 um pair needs a large VGS, which puts CS low, and the buffer tail at ss has
a VDS of 0.282 V, below its vdsat of 0.328 V. The replica tail sits one device
lower still (0.213 V at ss). The buffer therefore carries 45.15 / 40.74 = 1.108
times the replica's current at ss and 48.42 / 46.78 = 1.035 times at tt. A
linear load would turn this into a swing of 0.40 x 1.108 = 0.443 V at ss. The
provisional load is past its linear region, and its incremental resistance is
well above VSD / ID, so the swing reaches 0.556 V.

The smallest change that meets all limits is to widen the input pair from
1.0 um to 2.0 um. CS rises, the tail stays above vdsat at ss (0.381 V against
0.328 V), the cell to replica current ratio falls to 48.20 / 46.33 = 1.040 at
ss, and the pair steers fully. The buffer swing falls to 0.452 V at ss and the
AND2 swings lie between 0.381 V and 0.456 V. The load still fails the linear
condition by 37 mV at tt and 15 mV at ss.

The recommended set also narrows the load from 1.0 um to 0.8 um. This raises
VSG by lowering VRFP to 0.326 V at tt and 0.156 V at ss, which puts the load
inside the linear condition at both corners and keeps VRFP above 0.10 V. Note
that the PSP vdsat of the load (0.380 V at tt and 0.428 V at ss) is still
below its VSD, and the load runs at the edge of velocity saturation even with
the recommended sizes. The swing stays within the limits because the current
difference that the load amplifies is small.

The wider pair doubles the gate capacitance that each input presents to its
driver. The study contains no transient run, so the delay at fanout two is
still to be measured by the buffer's own bench.

The library unit and ``mcml_buf_1`` use the recommended set. The layout draws
the tail as four fingers of 0.5 um and each side of the pair as four fingers
of 0.5 um, because the NMOS band of the slice holds fingers of at most
0.67 um. The decks of the study model the tail as two fingers of 1.0 um
(``ng=2``) and the pair as one device of 2.0 um, which have the same total
width and length.

Rerunning the study
-------------------

The decks are in ``doc/studies/unit``. ``cells.sp`` holds the bias, buffer and
AND2 subcircuits, ``sizes.sp`` holds the provisional sizes, and
``buffer.sp``, ``sleep.sp`` and ``and2.sp`` are the testbenches at tt. To
rerun them, set ``PDK_ROOT`` and run ``doc/studies/unit/run.sh``. The script
copies the kit's ``.spiceinit`` into a temporary folder and sets ``PDK`` to
``ihp-sg13g2``. It edits the ``.lib`` line, supply and temperature for ss and
the size lines for each size set, and prints each figure as
``set.corner.name = value``. If you change a size, edit ``sizes.sp`` or add a
size set to the script, and rerun both corners.
