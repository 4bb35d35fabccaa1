# Pierce oscillator

The oscillator is a PMOS Pierce core for a 32.768 kHz watch crystal, with a regulated NMOS sink and the wide-range amplifier as its amplitude regulator. Its netlist is written by the block assembler from our own arrays, load_caps and two instances of ota (rocksalt.pierce), and nothing else. It has no layout yet, so signoff/pierce.toml holds its rows on the schematic and ends in SIGNOFF OPEN.

| Port | Role |
|---|---|
| XI | crystal, gate of the core, C1 |
| XO | crystal, drain of the core and the sink, C2 |
| IBIAS | 100 nA sunk into the block |
| VDD, VSS | 2.2 V to 3.6 V |

## Circuit

- **Core.** pierce_core, ten PMOS units of 10u x 2u (W/L = 50) from XO to VDD, gate on XI. It stays in weak inversion at its start-up current.
- **Sink.** pierce_sink, a 1:32 NMOS mirror on XO. Its diode NS takes the regulator's output current and a floor current of 1 nA, so the core never carries less than about 32 nA.
- **Bias.** pierce_nbias takes IBIAS on ten units and draws 10 nA from the PMOS diode of pierce_pbias, which gives 1 nA per unit. Those units feed the regulator (10 nA), the filter follower (12 nA), the floor (1 nA into NS) and the replica (1 nA into NR). pierce_pfeed feeds each rectifier 0.5 nA through two units in series.
- **Bias of XI.** pierce_pseudo is a PMOS pseudo-resistor from XO to XI. Its gate sits on a replica diode of the same unit, whose source is XO as well and which carries 1 nA (pierce_nrep and pierce_nrep_out, ten units each, all of the 1 nA in NR). Its resistance then follows UT/I, 20 MOhm to 34 MOhm by hand. When XI lies below XO it carries at most that 1 nA, so XI climbs at about 80 mV/ms into C1.
- **Load.** load_caps, C1 on XI and C2 on XO, 12 pF each.
- **Amplitude detector.** pierce_rect holds the signal rectifier (one 10u x 2u unit, gate on XI, source VSIG) and the reference rectifier (44 units, gate on XF, source VREF). pierce_caps holds 3 pF on each of VSIG, VREF and XF.
- **Mean of XI.** The second ota instance (xfilt) is a follower from XI to XF at 12 nA, a low-pass filter whose time constant follows UT/I as a pseudo-resistor's would. A replica-biased pseudo-resistor in its place would rectify the swing on XI through its own exponential current, and XF would settle above the mean of XI. The follower slews on the swing, so XF carries far less of it than a linear filter of the same time constant would: the amplitude bench reads XI's fundamental 13.3 to 35.7 times XF's (the row omega_tau_f).
- **Regulator.** The first ota instance (xreg) takes VSIG on INP and VREF on INN at 10 nA, and its output current goes into NS. It is proportional, with no capacitor on its output (S1 of the design review).

At start-up XI carries no swing, so VSIG sits UT ln 44 / kappa above VREF. The regulator then sources nearly its whole 10 nA into NS, and the core starts at about 32 x 10 nA. The loop settles where I0(kappa V1/UT) equals 44.

The benches of build order step 10, second part, changed three figures of the first part. The replica of the XI pseudo-resistor went from 50 pA to 1 nA: at 50 pA XI needed about 0.7 s by hand to climb from a supply step, and in the amplitude bench each rise of the amplitude waited for XI's mean to climb at 4 mV/ms (50 pA into 12.4 pF). The filter follower went from 3 nA on 16.5 pF to 12 nA on 3 pF: the amplitude bench read a lowered filter pole near 1.5 ms at the first design (tt, 27 C, 3.3 V), against 0.48 ms there now and 0.24 ms to 2.7 ms over the 45 conditions, and each solve point needs two windows at least that long, so the bench's cost followed it. The margin's worst figure moved from 6.73 to 6.555 with the faster replica, and the supply grew by 18 nA with the follower. At 18 nA the follower left XI's fundamental only 8.1 times XF's at ff, -40 C, 2.2 V, so 12 nA was kept.

## Arrays

Every array is signed off in signoff/arrays.toml (DRC, LVS, extraction, the centroid checker, LU and the wide-line measurement). Sizes are from `python3 -m rocksalt.build`.

| Array | Pattern | Unit | Size (um) | Area (um2) |
|---|---|---|---|---|
| pierce_core | DAAAAAD/DAAAAAD | pmosHV 10u x 2u | 30.8 x 30.1 | 927 |
| pierce_sink | 3 rows of 11, A at the centre, 1:32 | nmosHV 4u x 10u | 130.4 x 23.7 | 3,091 |
| pierce_rect | 5 rows of 9, A at the centre, 1:44 | pmosHV 10u x 2u | 41.0 x 75.1 | 3,076 |
| pierce_caps | ABCCBA/BACCAB | cmim 22.31u x 22.31u | 171.3 x 60.4 | 10,349 |
| pierce_nbias | AAAAABAAAAA | nmosHV 4u x 10u | 130.4 x 9.3 | 1,213 |
| pierce_pbias | ACBCABBACBCA/DCABECCFBACD/ACBCABBACBCA | pmosHV 5u x 10u | 146.8 x 34.9 | 5,123 |
| pierce_pfeed | DABD, series 2 | pmosHV 5u x 10u | 104.1 x 12.5 | 1,301 |
| pierce_nrep | DAAAAAAAAAAD | nmosHV 4u x 10u | 144.1 x 9.3 | 1,340 |
| pierce_nrep_out | DAAAAAAAAAAD | nmosHV 4u x 10u | 145.3 x 9.3 | 1,351 |
| pierce_pseudo | DABD | pmosHV 5u x 10u | 55.8 x 13.1 | 730 |

## Sizing

`python3 -m rocksalt.sizing.pierce` computes the hand figures from the crystal (Rm = 70 kOhm, Cm = 3.0 fF, C0 = 1.3 pF), load_caps at its cap corner and the weak-inversion kappa of sizing/tables. The critical gm is 0.633 uS (0.741 uS with the capacitors at wcs).

| Quantity | Hand | Bench | Where |
|---|---|---|---|
| start-up current for a margin of 5 | 208.5 nA | | ss, 125 C, cap wcs |
| core start-up current | 320 nA (32 x 10 nA) | | |
| margin at start-up | 7.67 | 6.555 | ss, 125 C, 2.2 V |
| margin at start-up | 20.1 | 14.58 | ff, -40 C, 3.6 V |
| supply current at start-up | | 405 nA to 462 nA | over 45 conditions |
| VDD - V(XI) at start-up | | 0.336 V to 0.710 V | over 45 conditions |
| target amplitude, I0(x) = 44 | 165 mV to 312 mV | 157 mV to 249 mV (amplitude bench) | -40 C to 125 C |
| pseudo-resistor, UT / 1 nA | 20.1 MOhm to 34.3 MOhm | | -40 C to 125 C |
| follower's time constant on the 3 pF of pierce_caps alone | 12 us to 27 us | | |
| settled core current, Bessel relation at I0(x) = 44 | 77 nA | | tt, 27 C, 3.3 V |
| settled core current | 49 nA to 128 nA | | over the corners |
| settled supply current | 129.6 nA | 174.6 nA (amplitude bench) | tt, 27 C, 3.3 V |
| settled supply current | 106 nA to 188 nA | 144 nA to 241 nA (amplitude bench) | over the corners, at most 500 nA |
| settled amplitude at XI | 221 mV | 206.1 mV (amplitude bench) | tt, 27 C, 3.3 V |

The bench figures come from `signoff run signoff/pierce.toml -v -j 8` on the tree of this step (Results, below). The pseudo-resistor's resistance was measured as 1/gds of its unit at the first design's 50 pA (0.38 GOhm at ff, -40 C and 0.78 GOhm to 0.82 GOhm at ss, 125 C, 19% above UT/I there from junction leakage into GB); at 1 nA it has not been measured again.

The hand time constant of the follower counts only the 3 pF of pierce_caps, so it reads omega tau_f of 2.5 to 5.6, while the amplitude bench reads XI's fundamental 13.3 to 36 times XF's. XF also carries the gates of the 44 reference rectifier units, and the follower slews on XI's swing, which a linear filter of the same time constant would pass four times as much of. The row judges the bench's ratio, and the closed-loop transient gives the same ratio within 5% (Comparison, below).

The hand supply counts the core by the Bessel relation and each amplifier at twice its bias; the bench reads 35% more at tt, since the core carries more than the Bessel relation asks where XO's swing takes it towards triode at the current peak (T7 of the design review).

The hand margin reads 14% above the bench at ss, 125 C. The formula sees only the 12 pF of load_caps and the core's gm, while XI and XO also carry the devices' own capacitance and XO sees the conductance of the sink and the bias element. At tt, 27 C, 3.3 V tests/test_pierce.py compares -Re(Z) with the formula at the core's own gm. It reads 765 kOhm against 925 kOhm, 21% apart, and stands as a listed miss of the 10% that the test asks.

## Margin

benches/pierce_margin.sp replaces the motional branch with an AC current that leaves XO and enters XI, keeps C0 beside it, and prints margin_ratio = -Re(Z)/Rm at 32.768 kHz with the block at its operating point, where XI carries no swing. The row counts C0 alone on XI and XO, and no pad, package or board capacitance. Capacitance on either pin lowers the margin.

The loop has a second, slow state, with XI near VSS and the core fully on, which XI leaves only through the pseudo-resistor. Where ngspice's gmin and source stepping give up, its transient fallback starts from the nodeset, and the bench runs that fallback for 1 s in 1 ms steps so that XI settles (`optran 1 1 1 1m 1 0`). With the default 10 us, three conditions of the first design ended on that slow state and read a margin of zero.

The row holds at all 45 conditions on the schematic: 6.555 at its worst (ss, 125 C, 2.2 V) and 14.58 at its best (ff, -40 C, 3.6 V).

## Benches

The three benches of this step are commands (rocksalt.benches). Each drives ngspice through its shared library, one instance a condition on one thread, and prints its figures as `name = value`. signoff supplies the models, the temperature and the netlist, as for a deck. None reaches the block other than at XI, XO, IBIAS, VDD and VSS, but for the one offset source of startup_off; they probe VSIG, VREF, XF and the regulator's common source.

### amplitude

rocksalt.benches.amplitude replaces the motional branch with a sinusoidal current Im at fs that leaves XO and enters XI, with C0 beside it, and leaves the regulator to settle by itself. Over whole cycles the real power that the block delivers to the source gives its large-signal resistance R(Im) = 2P/Im^2, read on ngspice's own time points (the mean of each vector comes off first, so that the 3 V of XI does not leak into the fundamental).

- **Solve.** Illinois regula falsi on ln Im (rocksalt.benches.solve) of ln(-R/Rm), from the two ends of the range, 1.30 uA and 0.30 uA (about 400 mV and 100 mV at XI, the amplitude row's limits), the high end first. Every new point lies inside the bracket, at least 5% of its width from either end. The solve fails when both ends give one sign and when the bracket is not within 1% after 10 points. It settled 7 to 19 points a condition over the 45 conditions, the two steps included; the 19 were at tt, 125 C, 2.2 V, where the windows widened after the solve and the bracket was solved again between the steps.
- **One run.** The solve and the steps are one transient a condition, in trapezoidal integration at 12 points a cycle. It runs in ngspice's background thread without a stop: the drive is an EXTERNAL source whose value Python gives for every time ngspice asks for, and every accepted time point is handed to Python, which holds the thread at the end of each window. A first version stopped and resumed the transient at each window, and each resume restarted the integration and moved about 35 fC onto XI, a kick of 1.2 mV to its mean.
- **Changes of Im (U5).** Im changes over one cycle of a raised cosine centred on a positive current peak, so the charge on C1 and C2 stays as a step at the peak would leave it, with no corner for the time steps to cut. The row drive_kick judges the shift of XI's mean that the drive's own charge leaves at each change of 10% or less: the step of the DC part of the drive's charge between the whole cycles before and after, over the capacitance that the drive sees at XI. It reads 0.0009 mV to 0.0066 mV. The block's own response moves XI's mean by up to 0.8 mV to 10.1 mV (the largest a condition, over 45 conditions) in the first cycle after a change of 10% or less (the mean shift that the regulator should see, printed as xi_first_cycle_mv), so the bench judges the drive's part and not XI's whole move.
- **Settling (U2).** A point has settled when two successive windows agree: R within 1% (of Rm where R is smaller, at the top of the range), the amplitude within 1% and XI's mean within 1% of the amplitude or 1 mV, at most 14 windows. The mean's condition catches XI climbing back through the pseudo-resistor after a large swing, while a core in triode holds R near zero. Windows are 20 cycles (0.61 ms) and widen to the lowered filter pole fitted after any change of 10% or less; the point then settles again in windows of the new length. Where the windows widened after the points that the figures use, those points and the steps settle again and the solve goes on. The bench prints settled = 0 when any point ran out of windows or a point that the figures use had windows shorter than the fitted pole.
- **Figures at the root.** The amplitude (XI's fundamental, peak) and the current from VDD are interpolated on ln Im between the two points that bracket the root.
- **Loop.** After the solve, Im steps to the root +3% and then -3%. The loop gain is -d ln(-R)/d ln(amplitude) between the two steps. The hold pole is fitted on VSIG less XI's mean after each step (the longer counts, and a response that settles within two cycles counts as two cycles), and the lowered filter pole is the longest fitted on XF after the changes of 10% or less. Both are used as fitted. With the envelope pole Rm/(2Lm) = 4.45 per second, phase_margin_deg is the three-pole margin of L0/((1 + s/p1)(1 + s/p2)(1 + s/p3)) at its crossover (rocksalt.benches.cycles.phase_margin).
- **omega_tau_f** is XI's fundamental over XF's at the root, which is what omega tau_f gives for a first-order filter and what the reference gate carries (U4).
- **tail_headroom_v** is the least mean of the regulator's common source CS over the settled windows, less 0.229 V, the tail's worst knee on its own bench (doc/sizing.md).

### startup

rocksalt.benches.startup runs three circuits. The first finds the operating point without the motional branch, whose Cm blocks DC. The second steps the supply from 0 V in 10 us with the crystal at rest, so without the motional branch, and runs in Gear steps of up to 0.2 ms until XI and XO have stayed within 10 mV of their operating point for 25 ms, or 1.5 s. The third holds every node at the operating point for its initial solution, puts 15 fC onto Cm at a quarter period (about 1 mV at XI) and fits the growth rate sigma of XI's fundamental over 32 cycles of the oscillation's own period after 8 quiet ones, at 16 points a cycle. The crystal rings 1.3% below fs under trapezoidal integration at 16 points a cycle, so the cycles are taken on the measured period.

startup_ms = bias time + ln(0.9 x 400 mV / A_thermal) / sigma, where A_thermal is XI's amplitude per motional current times the crystal's thermal motional current sqrt(2kT/Lm), 0.27 uV to 0.40 uV. The settled amplitude is taken at the amplitude row's 400 mV, not at the amplitude bench's solve, since that is another run; at the bench's 157 mV to 249 mV the figure would be 12 ms to 40 ms shorter. Against the closed-loop transient the extrapolation reads short, because the growth slows as the regulator takes hold (Comparison, below).

The bias settles in 17.6 ms to 37.7 ms from the supply step, and sigma is 22.9 to 57.9 per second. tests/test_bench_startup.py compares sigma at ss, 125 C, 2.2 V with (margin - 1) Rm/(2Lm) from the margin bench's AC figure, within 10%.

### startup_off

The same bench with --off. The bias circuit starts from the sink-off state with the supply already up: XI, XO, XF, VSIG and VREF at VDD and NS at 0 V as initial conditions, the other nodes solved around them. The netlist is a copy of signoff's in which rocksalt.benches.deck puts one DC source in series with the regulator's inverting input: the pin INN of xreg in the block pierce, on the net VREF, moves to a new net VREF_os, 5.70 mV (3 x 1.899 mV, the amplifier's worst offset sigma at 10 nA, offset_sigma_10n of its sign-off) above VREF. That sign works against the sink, since the regulator then sources into NS only when VSIG exceeds VREF by more than 5.70 mV, and with both rectifiers cut off VSIG equals VREF. The copy is refused when the block, the instance or its pin on VREF is missing or found twice (tests/test_bench_deck.py). tests/test_bench_offset.py runs the amplitude bench at tt, 27 C, 3.3 V with no offset and with INN 3 sigma above and below VREF. The amplitude moves from 206.1 mV to 196.5 mV and to 215.2 mV: INN above VREF lowers it, since VSIG falls as XI's swing grows. The mean-current model of the rectifiers with the bench's loop gain predicts 3 sigma / (I1(x)/I0(x)) x L/(1 + L) = 5.6 mV, and the bench moves 1.7 times as far, as the hold capacitors make the rectifiers partly peak detectors. The test holds the direction and a factor of 2, which this gap uses most of.

XI and XO settle in 0.5 ms to 11.9 ms from the sink-off state: the floor of 1 nA turns the sink on at 32 nA, XO falls, and XI follows through the pseudo-resistor's forward conduction.

## Results

`signoff run signoff/pierce.toml -v -j 8` on the tree of this step, on the schematic, at the five corners and each combination of -40, 27 and 125 C with 2.2, 3.3 and 3.6 V (45 conditions a row). Every row is met on the schematic and is held open only because the oscillator has no layout yet (signoff/pending).

| Row | Limit | Worst | Where | Best |
|---|---|---|---|---|
| margin | at least 5 | 6.555 | ss, 125 C, 2.2 V | 14.58 |
| startup_ms | at most 1000 ms | 626.2 ms | ss, 125 C, 2.2 V | 270.0 ms |
| amplitude_mv | 100 mV to 400 mV | 156.8 mV (least) | ss, -40 C, 2.2 V | 249.4 mV (greatest) |
| supply_na | at most 500 nA | 241.1 nA | ff, 125 C, 3.6 V | 144.4 nA |
| phase_margin_deg | at least 45 deg | 92.07 deg | ff, -40 C, 3.3 V | 99.90 deg |
| startup_off_ms | at most 1000 ms | 618.4 ms | ss, 125 C, 2.2 V | 251.9 ms |
| loop_gain (ours) | at least 5 | 5.317 | ss, 125 C, 2.2 V | 12.27 |
| omega_tau_f (ours) | at least 8 | 13.31 | ff, -40 C, 3.6 V | 35.71 |
| tail_headroom (ours) | at least 0.1 V | 1.021 V | ss, -40 C, 2.2 V | 2.308 V |
| amplitude_settled (ours) | 1 | 1 at all 45 | | |
| drive_kick (ours) | at most 1 mV | 0.0066 mV | ff, 125 C, 3.3 V | 0.0009 mV |

The loop gain is least at 125 C, where the rectifiers' exponential is softest, and it clears its row by 6% at ss, 125 C, 2.2 V. The fitted hold pole is 0.024 ms to 0.60 ms and the lowered filter pole 0.24 ms to 2.7 ms; the longest (sf, 125 C, 2.2 V) widened the windows there, and the margin stays above 90 degrees because the envelope pole dominates.

## Comparison with the closed-loop transient

One closed-loop transient at tt, 27 C, 3.3 V (`make closed-loop`, studies/pierce_closed_loop.sp, about 17 minutes on one thread, outside CI) runs the crystal's whole motional branch with C0 from the operating point. At a quarter period it puts 15 fC onto Cm, the startup bench's kick, which leaves XI swinging by 0.98 mV, and it runs 260 ms in trapezoidal integration at 32 points a cycle. `python3 -m rocksalt.sizing.closed_loop` reads its raw file on the oscillation's own period (0.3% longer than 1/fs), takes XI's fundamental of every cycle, averages the last 10% of the run as the settled state, fits the growth over the cycles under 10% of it and the settling over those above 90%, and plots the envelope. The run was made on the netlist of this step's design, before the last changes to the benches' settling rules, which do not touch it.

![XI envelope](pierce_closed_loop.png)

| Figure | Transient | Bench at tt, 27 C, 3.3 V | Apart | Allowed |
|---|---|---|---|---|
| settled amplitude at XI | 204.0 mV | 206.1 mV (amplitude) | +1.0% | 10% |
| settled current from VDD | 177.3 nA | 174.6 nA (amplitude) | -1.5% | 10% |
| envelope growth at small amplitude | 42.19 per s | 41.08 per s (startup) | -2.6% | |
| time to 90% from the 0.98 mV kick | 170.1 ms | 143.8 ms (startup's extrapolation to 400 mV) | -15.4% | 25% |
| the same, extrapolated to the amplitude bench's 206.1 mV | 170.1 ms | 127.6 ms | -24.9% | 25% |
| XI's fundamental over XF's | 20.4 | 21.3 (amplitude) | +4.4% | |
| envelope overshoot | 0.28% | phase margin 96.5 deg (amplitude) | | |
| settling of the envelope above 90% | 21.0 ms | | | |

The startup bench's extrapolation at a constant growth rate reads short, because the growth slows as the regulator takes hold: at 80% of the settled amplitude -R is only 2.7 Rm (192 kOhm at 164.6 mV in the amplitude bench at tt, 27 C, 3.3 V). Taking 400 mV as the settled amplitude lengthens the extrapolation and brings it within 16% of the transient; at the solved amplitude it would lie at the edge of the 25%.

A phase margin of 96.5 degrees leaves no overshoot in a loop that the envelope pole dominates, and the envelope overshoots by 0.28%, inside its own ripple of 0.64% over the last 26 ms. The envelope settles with a time constant of 21.0 ms, a closed-loop pole of 47.6 per second. With the envelope pole of 4.45 per second that is a loop gain of about 9.7 by the one-pole model, 27% above the 7.64 that the amplitude bench reads from its steps of 3% in Im; the bench's figure is the one its row judges.

## Faults

Each fault is a patch in tests/faults/ that says in its first lines that it is a deliberate test bug, and an entry of signoff/pierce.toml. Every row is open until the layout exists, so each entry names the row's item on the schematic.

| Fault | Patch | Row | In CI |
|---|---|---|---|
| floor_removed (T2) | the floor unit E of pierce_pbias has its drain on VDD, and NS leaves the array's ports | startup_off_ms | yes |
| replica_reference (S3) | the reference rectifier's gate on PB, a replica bias, instead of XF | amplitude_mv | --release only |
| replica_reference_loop_gain (S3, U3) | the same patch | loop_gain | --release only |
| integrating_regulator (S1) | the sink's diode A off NS, and load_caps putting 24 pF on NS, where the regulator's output and the floor integrate | phase_margin_deg | --release only |

A fault runs its row's bench at all 45 conditions. The three on the amplitude bench would each cost about as much as the amplitude bench itself, so they run with `signoff run signoff/pierce.toml --release`, which CI does not run.

Results. floor_removed ran in `signoff run signoff/pierce.toml -v -j 8` and in CI. The two faults on the amplitude bench were run apart from signoff's faults check, for time: each patch was applied to a copy of the tree, its netlist built, and `signoff sim signoff/pierce.toml amplitude --schematic` run on the copy at all 45 conditions (replica_reference, 10 min 28 s of wall time and 75.8 core-minutes) or at tt, 27 C, 3.3 V (integrating_regulator). A `signoff run --release` was started and stopped during its faults, after its integrating_regulator run at ff, -40 C, 2.2 V had passed the bench's 10-minute limit.

- **floor_removed is not caught.** With the floor removed, startup_off_ms still holds at all 45 conditions: 713.9 ms at its worst (ss, 125 C, 2.2 V) against 618.4 ms without the fault, and XI and XO settle within 12.9 ms. At ss, -40 C, 2.2 V, NS rose to 31 mV within 0.9 ms of the sink-off state and XO began to fall, while VSIG stood only 0.07 mV above VREF, short of the 5.70 mV offset: the regulator amplifier's output still feeds NS, and the sink turns on. So this design does not hang on the floor as T2 of the design review assumed. It stands in signoff/pending with this figure; the design is not changed to make it trip.
- **replica_reference is not caught on amplitude_mv.** At 26 conditions the amplitude bench solves and reads 256 mV to 394 mV (the most at tt, -40 C, 3.3 V), inside the row. At 19 it fails without a figure: at ss, -40 C (three supplies) -R stays above Rm up to the range's top (1.30 uA, over 400 mV at XI), so the amplitude would pass the row's 400 mV, but the bench prints no amplitude there; at 13 conditions the bracket is not within 1% after 10 points, and at 3 a step reads R above zero. A bench that fails is no catch.
- **replica_reference_loop_gain would be caught at one condition.** The loop gain falls to 4.84 at ss, 125 C, 3.6 V, under the row's 5 (5.32 at its worst without the fault), and reads 6.9 to 42.7 elsewhere, not the Bessel slope of 0.7 to 0.9 that U3 of the design review predicts; why the loop keeps its gain with the reference on PB has not been worked out.
- **integrating_regulator is not caught.** At tt, 27 C, 3.3 V neither end of the range settles in 14 windows (R of 0.7 kOhm at the top and -1.2 kOhm at the bottom), so -R stays below Rm over the whole range and the bench fails without a phase margin.

## Cost

`signoff run signoff/pierce.toml -v -j 8` took 10 min 54 s of wall time and 65.1 core-minutes (63 min 55 s of user and 1 min 9 s of system time) on the tree of this step, on 8 cores. That is over the 40 core-minutes of the pierce share (the plan, Build and CI), by 25.

The plan asked for a run at ff, -40 C, 2.2 V and at tt before the benches were adopted at every condition. The first amplitude bench, at the first design, took 70 s to 130 s a condition: each point needed two windows of at least the lowered filter pole, which was near 1.5 ms, and each rise of the amplitude waited for XI's mean to climb through the pseudo-resistor's 50 pA. The design changes of this step (Circuit, above) brought the pole under 1 ms at most conditions, and a condition now takes about 53 s of one core on average (40 core-minutes over 45). Each point still needs four or five windows (35 to 67 a condition), and a condition 7 to 19 points. Three ways to spend less were weighed and not taken: fewer points a cycle (the amplitude then reads 3% low at 10 points a cycle), a faster follower (at 18 nA XI's fundamental was only 8.1 times XF's, against the row's 8), and a range solved from a hand estimate of the root instead of from the range's ends (which U1 of the design review rules out).

| Part | Core-minutes, about |
|---|---|
| amplitude, 45 runs | 40 |
| startup and startup_off, 45 runs each | 12 |
| floor_removed, startup_off on the patched copy | 8 |
| margin, 45 runs | 4 |

The parts are estimated from the spec check's wall time on 8 cores and each bench's time at single conditions; signoff gives the whole. CI's projection on 2 cores is in the closing note of this step.
