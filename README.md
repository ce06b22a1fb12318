# Gated MCML slices for IHP SG13G2

This library contains MOS current-mode logic (MCML) cells for the IHP SG13G2 PDK, with the power-gating scheme of "A Power-Gating Scheme for MOS Current Mode Logic Circuits". Each cell is a differential pair network under a PMOS load pair. While SLEEPB is high the control stage passes VRFP to the load gates (`VP`) and the cell switches its tail current. While SLEEPB is low the control stage pulls `VP` to VDD, the loads turn off and the cell draws only leakage. The cells serve the retiming and framing datapath of an optical-link receiver.

Every cell is a slice on the kit's `CoreSite`, so slices and the kit's own cells are placed in the same rows. Each slice is drawn by Tcl procedures that call Magic's device generators for the kit, and the committed layout source is rebuilt into GDS on every run.

## Setting up

You need a machine with the tools below and the kit under `PDK_ROOT`. Two commands do all the set-up and checking:

```
make        # builds, extracts and characterises every cell into build/
make test   # runs the tcltest suites and signoff run signoff/mcml.toml
```

`make` draws each cell in Magic, writes its GDS, LEF and CDL, extracts it with `signoff extract`, characterises it at tt and ss and writes its Verilog model. It uses as many ngspice workers as `nproc` gives, and `make WORKERS=N` sets another count.

`.ci/run` installs the Debian packages that it needs, checks that every tool is present, and then calls both commands.

| tool | version used | job |
|---|---|---|
| Magic | 8.3 (8.3.629) | device generators, layout, GDS and LEF |
| ngspice | 45 | simulation with the kit's PSP models |
| KLayout | 0.30.8 | the kit's DRC deck, run by `signoff` |
| OpenROAD | 26Q2 | placement and routing of the demonstrator block |
| OpenSTA | 3.1.0 | timing of the chain bench's chains from Liberty |
| tclsh | 8.6 with tcllib 2.0 | slice and loop packages, tcltest suites |
| `signoff` | 1.6c | the project's sign-off |

Every package that the project names is served on the build machine, so no substitute is used.

## Sign-off

The project needs the command `signoff`, which judges the built library against the configuration in `signoff/mcml.toml` and the locked specification in `signoff/mcml.limits.toml`. The last line of its output decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is listed in `signoff/pending`, a row each with its reason, and CI accepts it while the library is being built. Note that `signoff/mcml.limits.toml` is a locked copy and must not be edited.

## Cells

| cell | function | size | area | status |
|---|---|---|---|---|
| `mcml_buf_1` | `Y = A & SLEEPB`, `Y_N = !A & SLEEPB` | 12.00 × 3.78 µm | 45.36 µm² | drawn, model, swing and sleep checks pass |
| `mcml_and2_1` | `Y = A & B & SLEEPB`, `Y_N = !(A & B) & SLEEPB` | 17.28 × 3.78 µm | 65.32 µm² | drawn, model, swing and sleep checks pass |
| `mcml_xor2_1` | `Y = (A ^ B) & SLEEPB`, `Y_N = !(A ^ B) & SLEEPB` | 19.20 × 3.78 µm | 72.58 µm² | drawn, model, swing and sleep checks pass |
| `mcml_bias_1` | replica bias of one sleep group, no logic | 63.36 × 3.78 µm | 239.50 µm² | drawn checks and every bias row pass |

The areas are the figures `CELL.area_um2` of `signoff run signoff/mcml.toml` in the CI run named in `doc/ci.rst`. The kit's `sg13g2_buf_1`, `sg13g2_and2_1` and `sg13g2_xor2_1` cover 7.26, 9.07 and 14.52 µm², because they have no tail source, no load pair and no sleep control. The other cells of the library are listed in `signoff/pending` until they are built. The measured figures of each logic cell and of the kit's cell beside it are in its datasheet under `doc/datasheets`.

### Pins of a slice

| pin | direction | layer | level |
|---|---|---|---|
| A, A_N | input | Metal2 | MCML, 1 is VDD and 0 is VDD − 0.40 V |
| B, B_N | input of a two-level cell | Metal2 | MCML, the same levels as A |
| Y, Y_N | output | Metal2 | MCML |
| SLEEPB | input | Metal3 track at y = 2.10 µm | CMOS |
| VRFP | bias input | Metal3 track at y = 2.94 µm | analog |
| VRFN | bias input | Metal3 track at y = 1.26 µm | analog |
| VDD, VSS | supply | Metal1 rails as the kit's cells | 1.20 V, 0 V |

Inputs must always be driven as a complementary pair. The Metal3 tracks end 0.105 µm inside each cell edge, so two abutted slices of different sleep groups never short their bias or sleep nets. The block that tiles slices joins the pieces of one group with Metal3 straps on the same tracks.

The outputs of a sleeping cell carry no valid level. While its inputs stay at MCML levels both outputs fall towards VSS, which the Liberty functions and Verilog models show as 0. When its drivers sleep too, the pairs turn off and the outputs stay near their last levels, or a little below VSS where the falling inputs couple into them. Treat the outputs of a sleeping group as undefined, and base every rule for sleep and wake-up on SLEEPB, never on those levels. A sleeping group may therefore drive only cells of its own group, and an MCML-to-CMOS converter must be in the same sleep group, on the same SLEEPB, as the cell that drives it.

### Two-level slices

`mcml_and2_1` and `mcml_xor2_1` stack two switching levels over the unit tail. The lower pair takes B and B_N and steers the tail current into an upper pair on A and A_N. Both levels take the same MCML levels, with no level shift between them, and every pair device is four fingers of 0.5/0.13 µm, the same as the bias cell's replica stack. The replica is regulated to 0.40 V on a fully switched two-level stack, so the two-level paths swing close to 0.40 V.

| cell | lower device | its drain | upper devices on that drain |
|---|---|---|---|
| `mcml_and2_1` | `MB` (B) | `MID` | `MA` (A) to Y_N, `MAN` (A_N) to Y |
| `mcml_and2_1` | `MBN` (B_N) | `MIDN` | `MD` (gate on VDD) to Y |
| `mcml_xor2_1` | `MB` (B) | `MIDB` | `MA1` (A) to Y, `MAN1` (A_N) to Y_N |
| `mcml_xor2_1` | `MBN` (B_N) | `MIDBN` | `MA2` (A) to Y_N, `MAN2` (A_N) to Y |

The AND2's B_N current passes `MD`, an upper device held on, so every vector has two levels, as the replica has. The common source then stays put when B switches, and the low levels of Y agree between vectors. The B arcs are slower than the A arcs, because the lower pair's drain node must move before the upper pair takes the current, so a timing-critical signal should enter on A. A path that must use B needs margin beyond its Liberty timing (see Characterisation). The device lists are kept in `tcl/slice/stack.tcl` and the layout in `tcl/slice/stack_layout.tcl`.

In the layout the NMOS fingers stand in one row under the loads, and neighbouring devices share diffusion where their nets allow it. In the XOR2 the two upper pairs face each other with their Y_N halves, Y crosses the Y_N strap on Metal2 over the PMOS band, A and A_N cross one upper half each on Metal3 between the tracks, and the common source crosses on Metal3 under the VRFN track. No output runs beside a bias track. Every slice keeps a vertical Metal2 channel of at least 0.62 µm free over its whole height.

## Views

| view | path | made by |
|---|---|---|
| layout source | `cells/CELL/CELL.tcl` | committed, holds the cell's parameters |
| CDL | `cells/CELL/CELL.cdl` | `tcl/loop/netlist.tcl` from the layout source's parameters |
| GDS | `build/gds/CELL.gds` | Magic from the layout source, never committed |
| LEF | `lef/CELL.lef` | Magic's `lef write -pinonly` on the built layout |
| extracted netlist | `build/extracted/CELL.spice` | `signoff extract`, never committed |
| Liberty | `lib/mcml_tt.lib`, `lib/mcml_ss.lib` | `tcl/char/characterise.tcl` on the extracted netlist |
| Verilog | `verilog/CELL.v` | `tcl/char/write_verilog.tcl` from the tt Liberty file |
| datasheet | `doc/datasheets/CELL.rst` | `make datasheets` from one named sign-off run |

`make` writes the views into `build/`, and sign-off compares them with the committed copies. After you change a layout source, a generator or the characteriser, run `make views` to copy the new LEF, CDL, Liberty and Verilog over the committed ones, and commit them with the change.

## Bias cell

`mcml_bias_1` sets VRFP and VRFN for one sleep group. It sinks 10 µA at IREF into a reference diode, mirrors it up five times into a diode of one unit tail, and that diode's gate is VRFN. A replica of one unit (a unit load with its gate on VRFP over a two-level stack of fully switched devices and a unit tail on VRFN) is held one swing below VDD by an amplifier that drives VRFP. The target is VDD less the drop of a 40 µA copy of the unit current across an `rppd` resistor. Both the replica output and the target are shifted down by NMOS source followers into a PMOS pair with an NMOS mirror load, whose output is VRFP, and a 20 µm² PMOS gate capacitor to VDD sets the loop's dominant pole. The device list is kept in `tcl/slice/bias.tcl`, the layout in `tcl/slice/bias_layout.tcl`, and the sizes of the resistor, the IREF diode and its mirror, the level shifters, their sinks and the amplifier in the layout source `cells/mcml_bias_1/mcml_bias_1.tcl`.

| pin | direction | layer | level |
|---|---|---|---|
| IREF | input | Metal2 | analog, 10 µA flows into the pin |
| SLEEPB | input | Metal3 track at y = 2.10 µm | CMOS, low for deep sleep |
| VRFP | output | Metal3 track at y = 2.94 µm | analog |
| VRFN | output | Metal3 track at y = 1.26 µm | analog |
| VDD, VSS | supply | Metal1 rails as the kit's cells | 1.20 V, 0 V |

While SLEEPB is low a footer under the reference diode and its mirror is off, so IREF has no path to VSS and the IREF pin rises to the reference's supply. The pin is the gate and drain of the reference diode, an `sg13_lv_nmos`, so the reference must run from a supply no higher than VDD. VRFN is pulled to VSS and VRFP to VDD, and the cell draws only leakage. When SLEEPB rises it starts from that state with no current flowing, because the replica output then sits low and the amplifier can only pull VRFP down.

| mode | cells' SLEEPB | bias cell's SLEEPB | current |
|---|---|---|---|
| active | high | high | the cells' tails plus the bias cell's own |
| light sleep | low | high | the bias cell only |
| deep sleep | low | low | leakage only, IREF blocked |

The bias cell may enter deep sleep only after its group's SLEEPB is low, and it must be awake again no later than the group. A cell that is awake while its bias cell sleeps sees VRFP at VDD and VRFN at VSS, so its loads and its tail are off, both its outputs fall towards VSS and its level is invalid. The bias cell's SLEEPB is a net of its own and is never joined to the SLEEPB of its group. Its SLEEPB track lies at the height of the slices' SLEEPB track, so a block must not bridge the bias cell's track piece to a neighbouring slice's. The cell is 63.36 µm wide, and its Liberty cell is marked `dont_use`, because it has no logic.

The swing target is the sum of a resistor drop and the amplifier's offset. The drop follows the rppd sheet resistance, which the kit's worst-case resistor corner raises from 260 to 286 ohm per square (10 %) before the rise with temperature, and the offset differs between the corners. The resistor length was chosen in schematic simulations to centre the replica swing between tt and ss, so the swing also moves with the supply alone. `tests/hand.test` probes the extracted cell off the sign-off corners. In a run of `tests/hand.test` on commit 00479a8 on the build machine it found the replica swing 3.42 % low at 1.08 V with typical devices at 25 °C, and 2.52 % low at ff_hot. With one process corner and another resistor corner the swing leaves 5 %, and those cases stand in `signoff/pending`.

### Mismatch

The replica's swing sets the swing of every cell in the group, so the bias cell's own device mismatch moves the whole group. `make mismatch` samples the kit's `mos_tt_mismatch` and `res_typ_mismatch` models on the extracted cell at tt, with fixed seeds, once with every device sampled and once for each device group with the kit's `mm_ok=0` on every other device. It writes the table to `build/mismatch/contributions/contributions.txt` (`SAMPLES=100` takes 100 seeds in place of 20). The reference fixture's mirror is sampled as a group of its own, because it stands for the chip's reference.

The split below comes from `make mismatch SAMPLES=100` of commit 00479a8 on the build machine with 8 workers (about 3 minutes), and the earlier column from the same script on the extracted netlist and sizes of commit 0814445. Each figure is the sigma of the replica's swing, in mV, with one group sampled.

| group | devices | before (0814445) | after (00479a8) |
|---|---|---|---|
| reference diode | REFD | 22.4 | 12.1 |
| IREF mirror | UPN | 23.8 | 12.6 |
| PMOS mirror | UPD, UPS | 7.3 | 8.1 |
| VRFN diode | VRFND | 9.8 | 9.7 |
| target sink | REFSINK | 10.6 | 10.7 |
| target resistor | R1 | 2.2 | 2.2 |
| level shifters | REPF, REFF | 18.1 | 6.3 |
| shifter sinks | REPFS, REFFS | 7.0 | 8.1 |
| amplifier pair | PAIRA, PAIRB | 4.6 | 3.5 |
| amplifier load | MIRD, MIRO | 6.3 | 6.7 |
| amplifier tail | PBN, PBD, ATAIL | 0.5 | 0.4 |
| replica | LOAD, UPPER, LOWER, TAIL | 1.3 | 1.0 |
| switches and capacitor | sleep switches, VRFP capacitor | 0.0 | 0.0 |
| reference fixture | the fixture's PMOS mirror | 2.2 | 2.3 |
| every device at once | | 41.9 (10.5 %) | 26.3 (6.6 %) |

The IREF diode and its mirror were one 0.4/0.5 µm finger each and are now one 0.67/1.0 µm finger each, and the level shifters went from two 0.5/0.13 µm fingers to two 0.67/0.5 µm fingers. In `signoff sim signoff/mcml.toml bias --corner tt` runs during the sizing, longer shifters (0.67/1.0 µm) took the phase margin with one buffer to 44.7° at tt, and longer sinks (0.4/1.0 µm) to 47.3°. In schematic simulations PMOS mirror devices of 1.0 µm length moved the swing 5 % low at tt and 10 % low at ss, and 17.6 % low at ss with an IREF diode and mirror of 0.67/2.0 µm as well, so those sizes were left. The cell grew from 60.48 to 63.36 µm wide (228.61 to 239.50 µm²).

Over the 20 seeds of `hand-bias-mismatch-tt` the sigma reads 7.15 % before and 7.44 % after, because 20 samples give a sigma only to about 16 %. The swing sigma is still far above the 2 % that the library stage needs, and it stands in `signoff/pending`. Three mirror stages (REFD to UPN, UPD to UPS, VRFND to REFSINK) carry IREF to the target sink, and the VRFN diode must keep the unit tail's own 0.5/0.5 µm fingers, so it alone moves the swing by 2.4 %, above 2 % however large the other devices are drawn. Taking the target sink's gate from the IREF diode leaves a single stage, but in schematic simulations it put the swing 6.4 % high at ss, where the `rppd` sits at its worst-case corner and 125 °C, and the swing there now lands inside 5 % only because two errors cancel. On the extracted cell at ss the amplifier's mirror output works just below saturation (VDS 0.195 V against 0.212 V), so its gain falls to about 10 and the replica sits 27 mV (6.7 %) above the target, while the mirror chain gives a target 4.3 % low.

`hand-bias-mismatch-sigma-tt` of `tests/hand.test` checks the sampled sigma against an estimate from the kit's mismatch coefficients (`sg13g2_moslv_mismatch.lib` and the `rppd` sheet spread of `resistors_mod_mismatch.lib`), the device areas and gm/I of each device from an operating point at tt. Each mirror stage adds gm/I times its threshold spread and its current factor, width and length spreads to the target current, and the shifters, their sinks, the pair and the mirror load add an offset. In a run of `tests/hand.test` on commit 00479a8 the estimate was 7.06 % against 7.44 % from the 20 samples. `hand-bias-amplifier-saturation-ss` reads the mirror output's VDS and saturation voltage at ss, and stays in `signoff/pending` until the amplifier keeps its gain there.

### Bias fixture

Every logic cell is characterised and simulated with VRFP and VRFN from `mcml_bias_1` on a supply of its own, so that the bias cell's current is never counted as the cell's. IREF comes from `mcml_bias_reference` in `benches/bias_fixture.sp`, a PMOS mirror of an ideal 10 µA on the reference's own supply, so that IREF stops when the bias cell's footer opens. The fixture lines are kept once, in the `[library]` table of `signoff/mcml.toml`, and the characteriser reads them from there.

### Bias bench

`benches/bias.sp` runs the bias cell with a group of 64 buffers in eight rows of 49 Ω of Metal3 each. After the deck, `benches/bias_loop.tcl` copies the extracted bias cell with the replica load's gate cut from VRFP, breaks the loop there with a test source, and reads the phase margin with one buffer and with the full group.

| figure | what is measured |
|---|---|
| `swing_error_pct` | the replica's drop below VDD against 0.40 V, awake |
| `sleep_ratio` | VDD and IREF current of the bias cell in deep sleep over both awake |
| `wake_ns` | SLEEPB high until VRFP and VRFN stay within 5 mV of their final values, with the group asleep on the bias nets |
| `group_wake_ns` | the group's SLEEPB high until VRFP stays within 5 mV of its final value |
| `pm_small_deg` | phase margin of the VRFP loop with one buffer |
| `pm_large_deg` | phase margin of the VRFP loop with the group of 64 buffers awake |

`tests/hand.test` checks the margin with one buffer against the overshoot of a 0.5 µA step drawn from VRFP, and the buffer's tail current against IREF times the mirror ratios of the extracted bias cell.

The rows of the bias cell, from the bias bench in the full `signoff run signoff/mcml.toml` of commit 00479a8 on the build machine:

| row | limit | tt | ss |
|---|---|---|---|
| `bias_swing` (`swing_error_pct`) | at most 5 % | 0.38 % | 2.38 % |
| `bias_stability_small` (`pm_small_deg`) | at least 45° | 49.8° | 58.9° |
| `bias_stability_large` (`pm_large_deg`) | at least 45° | 76.1° | 80.3° |
| `bias_wake` (`wake_ns`) | at most 100 ns | 17.5 ns | 23.2 ns |
| `bias_group_wake` (`group_wake_ns`) | at most 50 ns | 21.3 ns | 26.6 ns |
| `bias_sleep` (`sleep_ratio`) | at most 1e-4 | 4.0e-6 | 4.9e-5 |

In the same run VRFP settles at 0.337 V at tt and 0.202 V at ss, and VRFN at 0.572 V and 0.618 V. The bias cell draws 205 µA from VDD awake at tt, the `SLEEPB` leakage state of its Liberty cell divided by VDD. The run of 0814445 gave 54.6° for the margin with one buffer at tt, with the earlier sizes.

## Characterisation

The characteriser runs ngspice on the netlist that `signoff extract` writes, with the kit's corner libraries loaded as sign-off loads them, and with the configuration's bias fixture around every cell. Each timing arc runs on one thread in a run folder of its own under `build/char`. Every grid point is two transients, one for the rising and one for the falling edge of the related input, and each starts from the operating point of the level before its edge, so no edge starts from a cell that is still settling. The points change their sources and loads with `alter`, which needs no `reset`, and only the vectors that are read are saved.

| item | value |
|---|---|
| input slew index | 0.01, 0.03, 0.08, 0.2, 0.5 ns |
| load index | 2, 5, 10, 20, 40 fF on each output |
| input delay threshold | 50 % of the input's stated swing |
| output delay threshold | 65 % of each output's own swing, from its low level, for both edges |
| slew thresholds | 50 % and 90 % of each pin's own swing, from its low level, for both edges |
| arcs of a pair | from both pins, the twin's taken from the same edges with the opposite sense |
| MCML input edge | a straight ramp from VDD − 0.40 V to VDD, with its twin ramping the other way |
| SLEEPB edge | a straight ramp from 0 V to VDD |
| leakage | the static power of each input vector, so an awake cell shows its tail current |
| internal energy | the supply's energy beyond its standing current, less half C V² of the load |
| largest time step | 20 ps |

An arc is run in two ngspice sessions. The first, the probe, runs the fastest slew at every load with a window of 2 ns plus 150 ps for each fF of load after each ramp. The time that the arc's outputs then take to come within 1 % of their swing of their settled levels, times 1.25 plus 0.2 ns, is the wait after each ramp of the other four slews at that load, because that time depends on the load and hardly on the slew. Every window must end with each output within 1 % of its swing of its settled level. A point that misses it runs again with twice its waits, and a point that still misses it after two such runs stops the characterisation. The standing currents that an edge's energy and input charges are taken against come from the operating point that the edge ends at, which is where the other edge's transient starts, because a current read at the end of a short window can still be decaying.

Each output's swing for the delay and slew thresholds runs between its settled levels, which two operating points of every arc give with the related input low and high. An MCML output can pass its final level and creep back over several nanoseconds, for example as the bias loop recovers, so a level read at the end of the transient window would shift the slew thresholds. Where the side states of a pin turn an output over in opposite senses, as in the XOR2, the arc is written as `non_unate` with the slowest edge of the side states at each point.

The thresholds and the arcs from both pins of a pair make Liberty time chains of one cell kind driven by a straight ramp, as the chain bench below measures. In a chain the pin of a pair that rises is fast and the pin that falls is slow, because the falling output approaches a load that works near saturation. The pair therefore crosses when both pins stand near 65 % of their swing, so an output threshold of 65 % stamps each output close to the time its pair crosses, and both pins of the next stage arrive together. The receiving cell switches at that crossing, which the characteriser's mirrored ramps place at the 50 % point of both inputs. The slew between 50 % and 90 % measures the part of each edge around the crossing, where a rising and a falling output move at rates within about a third of each other, and leaves out the slow tail of the fall. The arc from the twin pin gives OpenSTA the later of the two arrivals of a pair, so a pair whose pins do not arrive together is timed from the later one. A path through the B pairs of two-level cells driven by MCML cells is timed optimistically by OpenSTA, past the −5 % of the specification's chain rows. The lower pair switches on the lower part of the incoming edge, which an MCML output reaches later than a straight ramp of the same 50 to 90 % slew, and that slew does not show it.

An MCML cell draws its tail current whether or not it switches. The internal energy is therefore negative, and it cancels the load energy that a timing tool adds at every output edge. A delay at a slow input edge can be negative, because the output passes its delay threshold before the input reaches the middle of its swing.

The own benches `benches/buf.sp`, `benches/and2.sp` and `benches/xor2.sp` are written apart from the characteriser. Each measures swing over every input vector, currents, the slowest delay at a fan-out of two cells of its own kind and the toggle rate. A two-level cell's outputs drive one load on its A pair and one on its B pair, each with its other input at 1, and its delay and toggle rate are the worst over the edges of A and of B. Each bench also wakes its cell from sleep at every input vector, with the inputs held at MCML levels and SLEEPB rising from VSS to VDD in 31 ps, and prints `wake_ns`, the largest time from the 50 % point of SLEEPB until the output that should stand low stays within 10 % of the vector's DC swing of its DC level awake. That output overshoots while VRFP recovers from the load gates' charge, so it settles well after it first reaches its level. No `wake_ns` is printed when the output leaves that band in the second half of the 12 ns transient. `tests/hand.test` compares those figures with hand calculations and second simulations, among them the tail's drain-source voltage of each two-level cell at ss against VDD less the lower device's VGS, and the buffer's `wake_ns` at tt against transients of its own. The benches take each delay at the middle of the output's DC swing, where Liberty takes it at 65 %, so `hand-delay-liberty-tt` and `-ss` time the buffer's transient again at Liberty's thresholds before they compare it with Liberty.

### Chain bench

`benches/chain.sp` times chains of three cells of each kind, on the extracted netlists in ngspice and from the corner's Liberty file in OpenSTA, so that Liberty is judged on whole paths. Each chain runs through one input, with the other input at the level that lets the output follow it, and every output drives two inputs of its own kind (the next stage and a load, or two loads after the last stage). Each chain of slices has a bias cell and a reference of its own.

| chain | cell | input | side input |
|---|---|---|---|
| `buf_a` | `mcml_buf_1` | A | none |
| `and2_a`, `and2_b` | `mcml_and2_1` | A, B | B = 1, A = 1 |
| `xor2_a`, `xor2_b` | `mcml_xor2_1` | A, B | B = 0, A = 0 |
| `kit_buf_a`, `kit_and2_a`, `kit_and2_b`, `kit_xor2_a`, `kit_xor2_b` | the kit's `sg13g2_buf_1`, `sg13g2_and2_1`, `sg13g2_xor2_1` | the same | the same |

One transient drives the first stage of every chain up and, 5 ns later, down with a straight 31 ps ramp. A DC sweep of both input states gives every net's settled levels. After the deck, `benches/chain_sta.tcl` stamps each net where it crosses its delay threshold (the drive at the input threshold, every cell's output at the output threshold of its Liberty file), writes a Verilog netlist of the same chains and runs OpenSTA on it with the drive's slew. Each single-ended edge is the arrival of one stage's output after the drive, and its error is (STA − simulation) / simulation. The bench prints the most optimistic and the most pessimistic error of the slices as `sta_error_min_pct` and `sta_error_max_pct`, and those of the kit's cells, from the kit's Liberty file, as `kit_sta_error_min_pct` and `kit_sta_error_max_pct`. Every net must reach its family's levels and stand within 2 % of its swing of its settled level when each edge starts and when its half ends, or the bench fails.

The deck is written by `tcl/chain/write_deck.tcl` from the chains in `tcl/chain/chain.tcl` and the configuration's fixture, and `make views` writes it again. `tcl/chain/compare.tcl` times the chains of one run of the bench from other Liberty files, which is how the timing model was chosen. The models tried and their errors are in `doc/studies/chain_timing.rst`.

## Slice template

The template constants are kept in `tcl/slice/template.tcl`, and the library unit (load, tail and unit current) in `tcl/slice/unit.tcl`.

| item | value |
|---|---|
| height | 3.78 µm on `CoreSite` |
| width | a multiple of 0.48 µm |
| rails | Metal1, VSS at y = −0.22 to 0.22 µm, VDD at y = 3.56 to 4.00 µm |
| NWell | y = 1.75 to 4.17 µm, 0.24 µm beyond each edge, as the kit's cells |
| well and substrate ties | Activ strips under the rails, one contact at each site centre |
| pSD | y = 1.76 to 3.60 µm, 0.065 µm beyond each edge, as the kit's cells |
| NMOS band | active from y = 0.71 µm, fingers of 0.30 to 0.67 µm |
| PMOS band | active from y = 2.30 µm, fingers of 0.30 to 1.00 µm |

The ties are the slice's `ntap1` to VDD and `ptap1` to VSS. They are drawn with Magic's `nsd` and `psd` types, which give the same Activ, Cont and pSD shapes as the ties of the kit's cells. Magic's `ntap` type is not used, because its GDS output adds nBuLay over the whole NWell, and that fails the kit's NBL rules beside the kit's cells. Each contact is written as drawn at a site centre, so the contacts of mirrored and abutted cells coincide.

| unit device | size |
|---|---|
| load PMOS | W = 0.8 µm, L = 0.13 µm, one a side |
| tail NMOS | W = 2.0 µm as four fingers of 0.5 µm, L = 0.5 µm |
| unit current | 50 µA, five times IREF of 10 µA |

The unit and the buffer's pair (four fingers of 0.5 µm at L = 0.13 µm) follow the recommended set of the unit sizing study in `doc/studies/unit_sizing.rst`. The sizing loop has not chosen them yet.

## Repository

| folder | content |
|---|---|
| `tcl/slice` | slice template, generators and the Magic build script |
| `tcl/loop` | netlist writer (the sizing loop is still to come) |
| `tcl/char` | characteriser, Liberty reader, Verilog and datasheet writers |
| `tcl/mismatch` | the bias cell's mismatch split by device group (`make mismatch`) |
| `cells/CELL` | layout source and CDL of each cell |
| `benches` | bias fixture and own ngspice benches for `signoff` |
| `lef`, `lib`, `verilog` | committed views |
| `blocks/mcml_add4` | demonstrator block (to come) |
| `signoff` | configuration, locked limits and the pending list |
| `doc` | design review, studies and datasheets |
| `tests` | tcltest suites, cases, fixtures and fault patches |
