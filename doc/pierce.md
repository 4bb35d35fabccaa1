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
- **Bias.** pierce_nbias takes IBIAS on ten units and draws 10 nA from the PMOS diode of pierce_pbias, which gives 1 nA per unit. Those units feed the regulator (10 nA), the filter follower (3 nA), the floor (1 nA into NS) and the replica (1 nA into NR). pierce_pfeed feeds each rectifier 0.5 nA through two units in series.
- **Bias of XI.** pierce_pseudo is a PMOS pseudo-resistor from XO to XI. Its gate sits on a replica diode of the same unit, whose source is XO as well and which carries 50 pA (pierce_nrep and pierce_nrep_out, a twentieth of the 1 nA in NR). Its resistance then follows UT/I.
- **Load.** load_caps, C1 on XI and C2 on XO, 12 pF each.
- **Amplitude detector.** pierce_rect holds the signal rectifier (one 10u x 2u unit, gate on XI, source VSIG) and the reference rectifier (44 units, gate on XF, source VREF). pierce_caps holds a 3 pF hold capacitor on each source and 16.5 pF on XF.
- **Mean of XI.** The second ota instance (xfilt) is a follower from XI to XF at 3 nA, which with the 16.5 pF on XF is a low-pass filter of tau_f = C 2UT/(kappa Ib). A replica-biased pseudo-resistor in its place would rectify the swing on XI through its own exponential current, and XF would settle above the mean of XI. The follower's tau_f follows UT/I as the pseudo-resistor's would.
- **Regulator.** The first ota instance (xreg) takes VSIG on INP and VREF on INN at 10 nA, and its output current goes into NS. It is proportional, with no capacitor on its output (S1 of the design review).

At start-up XI carries no swing, so VSIG sits UT ln 44 / kappa above VREF. The regulator then sources nearly its whole 10 nA into NS, and the core starts at about 32 x 10 nA. The loop settles where I0(kappa V1/UT) equals 44.

## Arrays

Every array is signed off in signoff/arrays.toml (DRC, LVS, extraction, the centroid checker, LU and the wide-line measurement). Sizes are from `python3 -m rocksalt.build`.

| Array | Pattern | Unit | Size (um) | Area (um2) |
|---|---|---|---|---|
| pierce_core | DAAAAAD/DAAAAAD | pmosHV 10u x 2u | 30.8 x 30.1 | 927 |
| pierce_sink | 3 rows of 11, A at the centre, 1:32 | nmosHV 4u x 10u | 130.4 x 23.7 | 3,091 |
| pierce_rect | 5 rows of 9, A at the centre, 1:44 | pmosHV 10u x 2u | 41.0 x 75.1 | 3,076 |
| pierce_caps | CCCCCC/CABBAC/CCCCCC/CABBAC/CCCCCC | cmim 22.31u x 22.31u | 171.3 x 146.6 | 25,102 |
| pierce_nbias | AAAAABAAAAA | nmosHV 4u x 10u | 130.4 x 9.3 | 1,213 |
| pierce_pbias | ABABCBABA/DABECFBAD/ABABCBABA | pmosHV 5u x 10u | 113.0 x 34.9 | 3,942 |
| pierce_pfeed | DABD, series 2 | pmosHV 5u x 10u | 104.1 x 12.5 | 1,301 |
| pierce_nrep | DAAAAAAAAAAD | nmosHV 4u x 10u | 144.1 x 9.3 | 1,340 |
| pierce_nrep_out | DAD, series 2 | nmosHV 4u x 10u | 76.4 x 9.3 | 711 |
| pierce_pseudo | DABD | pmosHV 5u x 10u | 55.8 x 13.1 | 730 |

## Sizing

`python3 -m rocksalt.sizing.pierce` computes the hand figures from the crystal (Rm = 70 kOhm, Cm = 3.0 fF, C0 = 1.3 pF), load_caps at its cap corner and the weak-inversion kappa of sizing/tables. The critical gm is 0.633 uS (0.741 uS with the capacitors at wcs).

| Quantity | Hand | Bench | Where |
|---|---|---|---|
| start-up current for a margin of 5 | 208.5 nA | | ss, 125 C, cap wcs |
| core start-up current | 320 nA (32 x 10 nA) | | |
| margin at start-up | 7.67 | 6.73 | ss, 125 C, 2.2 V |
| margin at start-up | 20.1 | 15.23 | ff, -40 C, 3.6 V |
| supply current at start-up | | 377 nA to 435 nA | over 45 conditions |
| VDD - V(XI) at start-up | | 0.336 V to 0.710 V | over 45 conditions |
| target amplitude, I0(x) = 44 | 167 mV to 312 mV | | -40 C to 125 C |
| pseudo-resistor, UT / 50 pA | 0.40 GOhm | 0.387 and 0.375 GOhm | ff, -40 C, 2.2 V and 3.6 V |
| pseudo-resistor, UT / 50 pA | 0.69 GOhm | 0.820 and 0.776 GOhm | ss, 125 C, 2.2 V and 3.6 V |
| tau_f of the follower on XF | 0.26 ms to 0.60 ms | | omega tau_f 54 to 123 |
| settled core current, Bessel relation at I0(x) = 44 | 77 nA | 86.9 nA | tt, 27 C, 3.3 V |
| settled core current | 49 nA to 128 nA | | over the corners |
| settled supply current | 118 nA | 138 nA | tt, 27 C, 3.3 V |
| settled supply current | 88 nA to 170 nA | | over the corners, at most 500 nA |
| settled amplitude at XI | 221 mV | 202 mV | tt, 27 C, 3.3 V |

The bench figures of the margin come from `signoff run signoff/pierce.toml -v`. The pseudo-resistor's figures are 1/gds of its unit at the operating point, from a deck with rshunt = 1e15 (the 1e13 of the margin bench loads the 50 pA node GB). At 125 C junction leakage into GB takes part of the replica's current, so the resistance reads 19% above UT/I.

The hand margin reads 14% above the bench at ss, 125 C. The formula sees only the 12 pF of load_caps and the core's gm, while XI and XO also carry the devices' own capacitance and XO sees the conductance of the sink and the bias element. At tt, 27 C, 3.3 V tests/test_pierce.py compares -Re(Z) with the formula at the core's own gm. It reads 765 kOhm against 925 kOhm, 21% apart, and stands as a listed miss of the 10% that the test asks.

## Margin

benches/pierce_margin.sp replaces the motional branch with an AC current that leaves XO and enters XI, keeps C0 beside it, and prints margin_ratio = -Re(Z)/Rm at 32.768 kHz with the block at its operating point, where XI carries no swing.

The loop has a second, slow state, with XI near VSS and the core fully on, which XI leaves only through the pseudo-resistor's 50 pA. Where ngspice's gmin and source stepping give up, its transient fallback starts from the nodeset, and the bench runs that fallback for 1 s in 1 ms steps so that XI settles (`optran 1 1 1 1m 1 0`). With the default 10 us, three conditions ended on that slow state and read a margin of zero.

The row holds at all 45 conditions on the schematic: 6.73 at its worst (ss, 125 C, 2.2 V) and 15.23 at its best (ff, -40 C, 3.6 V). The run took 68 s of wall time at -j 4 and 3.9 core-minutes (`signoff run signoff/pierce.toml -v -j 4`).

## Closed loop

One closed-loop transient at tt, 27 C, 3.3 V was run with ngspice on one thread from studies/pierce_closed_loop.sp, on build/spice/pierce.spice of 993aec1 (the netlist that `make closed-loop` builds and runs again, in about 40 minutes). The deck adds the crystal's motional branch and C0, starts from the operating point, and releases a 300 V, 10 ns step in series with Cm, which leaves XI swinging by 57 mV. It runs 300 ms in trapezoidal integration at 0.5 us steps. `python3 -m rocksalt.sizing.closed_loop` reads its raw file, takes the peak amplitude and mean of every cycle, averages the last 10% of the run as the settled state, and plots the envelope.

![XI envelope](pierce_closed_loop.png)

| Figure | Value |
|---|---|
| settled peak amplitude at XI | 201.9 mV |
| time to 90% of it, from the kicked start | 70.4 ms |
| overshoot of the envelope | 0.04% |
| spread of the envelope over the last 30 ms | 0.13% |
| settled current from VDD | 138.0 nA |
| settled core current | 86.9 nA |
| mean of XI, of VSIG and of VREF | 2.930 V, 3.224 V and 3.215 V |

The core current is not a saved vector of the run. It is the mean over the last 30 ms of the sink's output current at the simulated voltage of NS, read from a DC sweep of pierce_sink with its output at 2.7 V. The amplitude settles without overshoot, as a loop dominated by the crystal's envelope pole should.

The time to 90% is counted from a kicked start, so it is no start-up figure. The start-up from a supply step is the startup bench's, in the next step. There XI first rises through the pseudo-resistor's 50 pA into C1. By hand, 50 pA brings 12.4 pF up by 2.9 V in about 0.7 s, which counts against the 1000 ms row.

