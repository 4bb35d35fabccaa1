# Wide-range amplifier

ota is the wide-range transconductance amplifier of Mead, Analog VLSI and Neural Systems, chapter 5, Wide-Range Amplifiers, with its bias mirror. It is placed from the primitives and the tail block by rocksalt.blocks.ota, and its layout (build/gds/ota.gds) and subcircuit (build/spice/ota.spice) are both written from those placements. Every row below is signed off on the netlist that signoff extracts from the layout with RC parasitics.

| Instance | Cell | Devices | Nets |
|---|---|---|---|
| xpair | pair_n, 5u x 2u units | Q1 on INP, Q2 on INN | drains D1 and D2, common source CS |
| xm34 | mirror_p, 5u x 10u units | Q3 diode, Q4 output source | D1, OUT |
| xm56 | mirror_p, 5u x 10u units | Q5 diode, Q6 | D2, D6 |
| xm78 | mirror_n, 4u x 10u units | Q7 diode, Q8 output sink | D6, OUT |
| xtail | tail_n | Qb, the cascoded tail | IBIAS, CS |

| Port | Direction | Description |
|---|---|---|
| INP | input | non-inverting input |
| INN | input | inverting input |
| OUT | output | current output, Iout = I1 - I2 |
| IBIAS | input | bias current Ib, sunk into the block |
| VDD | supply | 2.2 V to 3.6 V |
| VSS | supply | ground and substrate |

## Layout

The block is 237.64 um x 57.00 um, 13545 um2 with every array's guard ring, against the area row's 20000 um2. The six arrays take 6841 um2 of it, a ratio of array area to block area of 0.505 (build/meta/ota.json, `make`). The space that the arrays do not take is the channel and the corner above the tail, where the top row is shorter than the bottom one.

| Row | Instances, left to right | Why |
|---|---|---|
| bottom, NMOS in ptap rings | xtail/xbottom, xtail/xtop, xpair, xm78 | the tail's two arrays meet on XREF and XOUT, and the pair sits beside the tail's output so that the CS track is 4.8 um long |
| top, PMOS in their NWells | xm56, xm34, right-aligned | the PMOS mirrors side by side, Q5/Q6 over the pair and Q3/Q4 over Q7/Q8 |

One channel of twelve Metal5 tracks runs between the rows, from VSS at the bottom through INP, INN, IBIAS, XOUT, XREF, CS, D1, D2, D6 and OUT to VDD at the top. Each array has a Metal3 strap for every port on both of its sides, and the assembler takes the side that keeps the net's track shortest. The pair's drain straps on its right side then face the near straps of both PMOS mirrors, so the tracks of D1, D2 and D6 are 4.7 um, 1.0 um and 6.1 um long. Q4 and Q8 both end at the block's right edge, so OUT is joined there through their right-hand straps and its pin is at that edge. INP, INN, IBIAS, VDD and VSS are pinned at the left edge.

The sensitive nets are D1, D2 and OUT, and the loud ones are VDD, VSS, INP and INN. The assembler measures how far each sensitive wire runs beside a loud one (facing edges 0.6 um apart or less, on Metal4 and Metal5), and refuses a layout where any such run passes 10 um. The only run in the block is D1 beside VDD for 4.9 um, where the Metal4 stubs of Q3/Q4's IN and VDD straps climb side by side. The inputs run 131 um along the channel beside VSS, IBIAS and each other, and no sensitive net lies beside them. Inside each array the Metal3 straps and Metal2 tracks keep the order that the compiler gives them, with the rail first and the other nets by name, and the assembler does not measure them. From the arrays' metadata, that puts D1's Metal2 track beside the VSS rail's track across both rows of pair_n (29.6 um each), D1's strap beside the VSS strap for 9.7 um and D2's strap beside the INP strap for 2.7 um. In the PMOS mirrors the diode net (D1 in xm34, D2 in xm56) runs beside the VDD rail's track across both rows (77.1 um each). D1 and D2 are the diode nodes of the PMOS mirrors, whose gates already tie them to VDD through the gate capacitance, and VSS is the block's reference, so these runs were left as the compiler draws them. OUT runs beside no supply or input inside any array.

The checks of every array and block run on the block as well (`make checks`). The centroid checker passes every instance with its centroids 0.0000 um apart, LU.b reads 8.000 um at worst (in xpair) and LU.a 7.400 um (in xm56 and xm34), and the least wide-line margin is 0.360 um on Metal5, beside the VSS track. tests/test_ota_layout.py cuts a ring corner of xm78, swaps two units of xpair and removes the Via3 of xm78's VSS strap in the built GDS, and each must fail its check.

## Benches

Each bench is a deck in benches/ that holds the block as xdut, feeds Ib into IBIAS from a current source returning to VSS, and sets `.option rshunt=1e15`. Ib is 100 nA unless the bench says otherwise.

| Bench | Deck | Set-up | Figures |
|---|---|---|---|
| offset | ota_offset.sp | output held at VDD/2, INN at VDD/2, INP servoed by a behavioural source until the output current is zero | offset_mv |
| dc | ota_dc.sp | Vdiff swept over +-300 mV in 2 mV steps about VDD/2, output held at VDD/2, then AC Gm at Vdiff = 0; the post script rocksalt.sizing.dc_fit fits I = c + a tanh(k (V - v0)) | gm_us, gm_tanh_us, gm_agreement_pct, kappa_tanh, isat_pos_ratio, isat_neg_ratio |
| swing | ota_swing.sp | Vdiff at +300 mV and -300 mV, output swept from 0.25 V to VDD - 0.25 V in 0.5% steps of the range | iout_min_ratio, with the sourcing and sinking parts |
| ac | ota_ac.sp | unity-gain DC servo through 1e12 H, 1 F from INN to ground, 1 pF load; AC on INP, then on VDD | gain_db at 1 Hz, psrr_db at 1 kHz, and in ota_ac_sweep.txt the gain from INP and from VDD over 0.1 Hz to 1 MHz, 10 points a decade |
| gm | ota_gm.sp | output held at VDD/2, AC Gm at Ib = 100 nA and 10 nA | gm_ib_100n, gm_ib_10n (Gm/Ib in 1/V), gm_ratio, cs_100n_v, cs_10n_v |
| supply | ota_supply.sp | output held at VDD/2, operating points at Vdiff = 0, +300 mV and -300 mV | supply_ratio, the greatest of the three |
| noise | ota_noise.sp | the ac bench's servo, .noise from 10 Hz to 1 kHz referred to INP | noise_10_nv, noise_1k_nv |
| model | ota_model.sp | the dc bench's sweep on the block and on the tanh model side by side, from one supply and one pair of input sources, each with its own Ib source and held output | model_error_pct, the largest difference over the sweep as a share of Ib |

The tanh fit refuses a sweep whose ends are not flat (the slope of the last step at either end above 2% of the slope at the centre) or whose largest residual passes 1% of the fitted half span, because both mean that one side is clipped. The clean amplifier reaches 0.52% and 0.19% at worst.

## Rows after extraction

The figures below come from `signoff run signoff/ota.toml -v` (at build order step 7, with the views and the model row) on the layout with RC parasitics (835 fF and 1645 resistors of wiring), which passed drc, lvs (70 devices and 6 ports), pex and every row of the specification, and ended in SIGNOFF OPEN for the listed miss of the half-length fault alone. Its table is build/signoff/ota/spec/table.md. Every row runs at the five corners and at each combination of -40, 27 and 125 C with 2.2, 3.3 and 3.6 V, 45 conditions. model_tracking runs at tt only, at the nine combinations of temperature and supply. The schematic figures are those of build order step 5, from the same command on build/spice/ota.spice before the layout existed, but for model_tracking, whose schematic figure is from `signoff sim signoff/ota.toml model --schematic --corner tt`.

| Row | Limit | Worst after extraction | Condition | Worst on the schematic | Condition |
|---|---|---|---|---|---|
| gain_db | at least 40 dB (stretch 54 dB) | 67.36 dB | ss, -40 C, 2.2 V | 67.36 dB | ss, -40 C, 2.2 V |
| gm_ratio | 0.8696 to 1.15 | 1.0117 to 1.0261 | ff, 125 C, 3.6 V and ss, -40 C, 2.2 V | 1.0099 to 1.0261 | ff, 125 C, 3.6 V and ss, -40 C, 2.2 V |
| offset_sigma | at most 6 mV | 1.882 mV (40 samples) | ss, -40 C, 3.6 V | 1.509 mV (40 samples) | sf, 125 C, 2.2 V |
| offset_systematic | within 3 mV | +0.653 mV | ff, 125 C, 3.6 V | +0.741 mV | ff, 125 C, 3.6 V |
| swing | at least 0.9 | 0.9884 | ss, -40 C, 2.2 V | 0.9884 | ss, -40 C, 2.2 V |
| supply_current | at most 2.3 | 2.0099 | ff, 125 C, 3.6 V | 2.0112 | ff, 125 C, 3.6 V |
| area | at most 20000 um2 | 13545 um2 | the block's bounding box | not measured | |
| gm_agreement | at most 5% | 0.665% | ss, -40 C, 2.2 V | 0.665% | ss, -40 C, 2.2 V |
| model_tracking | at most 5%, tt only | 0.454% | tt, -40 C, 2.2 V | 0.455% | tt, -40 C, 2.2 V |
| psrr_db (stretch) | at least 60 dB | 72.53 dB | ff, 125 C, 3.6 V | 68.57 dB | ff, 125 C, 3.6 V |
| tail_headroom (stretch) | at least 0.35 V | 0.396 V | ss, -40 C, 2.2 V | 0.396 V | ss, -40 C, 2.2 V |

The wiring changes almost nothing, as expected of a block whose benches run at DC and 1 Hz. At tt, 27 C, 3.3 V the extracted netlist gives 69.67 dB of gain, a Gm of 1.5475 uS, a systematic offset of +0.438 mV, a swing of 0.9972 and a supply ratio of 2.0041, the schematic's figures to the fourth digit. The rows that moved did so at 125 C only: the systematic offset from +0.741 mV to +0.653 mV and the worst PSRR from 68.6 dB to 72.5 dB, both at ff, 125 C, 3.6 V. The extracted netlist carries the drain and source areas of every device (ad, as), which the compiler's netlist leaves out, and junction leakage matters against 50 nA only when hot. We take that to be the cause, but no bench was run that separates it from the wiring.

The offset sigma moved from 1.509 mV to 1.882 mV for another reason. The Monte Carlo draws each device's mismatch in the order in which the devices stand in the netlist, and the extracted netlist lists them in another order, so the 40 samples are a different draw. Over 300 samples at tt, 27 C, 3.3 V (`signoff sim signoff/ota.toml offset --corner tt --at temp=27 --at vdd=3.3 --samples 300`, with and without `--schematic`) the schematic gives 1.739 mV and the extracted netlist 1.755 mV, against the sizing prediction of 1.779 mV. A sigma from 40 samples scatters by about 11%, which covers both 40-sample figures.

The predictions of doc/sizing.md at tt, 27 C, 3.3 V against the same run:

| Figure | Bench | Predicted | Bench / predicted |
|---|---|---|---|
| gain | 69.67 dB | 69.20 dB | +0.47 dB (1.06 in ratio) |
| Gm | 1.547 uS (dc bench, AC) | 1.408 uS | 1.10 |
| gm_ratio | 1.0168 | 1.0091 | 1.008 |
| offset sigma | 1.755 mV (300 samples) | 1.779 mV | 0.99 |
| offset_systematic | +0.438 mV | +0.461 mV | 0.95 |
| swing | 0.9972 | 0.9975 | 1.000 |
| supply_current | 2.0041 | 2.0032 | 1.000 |

Every figure lies within the 30% that the sizing comparison allows. tests/test_ota.py holds the gain, the Gm and the offset sigma of the benches on the schematic at tt, 27 C, 3.3 V to that agreement. The bench's Gm is 10% above the prediction because the pair's source sits about 0.9 V above its bulk and the body effect raises kappa, as doc/sizing.md works out. The gain is worst at ss, -40 C, 2.2 V on the bench and at ff, 125 C, 2.2 V in the prediction (66.2 dB), but the two conditions lie within 0.7 dB of each other in both. psrr_db reads over 100 dB at some conditions at 3.3 V, where the contributions of VDD through the two PMOS mirrors cancel at the output.

## Transconductance and kappa

The dc bench at tt, 27 C, 3.3 V gives an AC Gm of 1.5475 uS and a tanh slope at the origin of 1.5543 uS, 0.44% apart. The tanh intercepts give kappa_tanh = 0.7958, where the device table reads 0.7282 for the pair with its source grounded. The difference is the body effect, and the tanh-intercept bench of doc/sizing.md gives 0.7959 for pair_n alone with its inputs at 1.65 V. kappa Ib/(2 UT) with the table's kappa is 1.408 uS, so the fit lies 10% above the hand calculation. tests/test_dc_fit.py holds it within 30% of that figure and checks its sign.

Over the 45 conditions kappa_tanh runs from 0.7589 (ss, 125 C, 2.2 V) to 0.8079 (ff, -40 C, 3.6 V), and the AC Gm from 1.108 uS to 2.028 uS at the same two conditions. The fitted asymptotes are 1.0005 Ib to 1.0038 Ib when sourcing and 1.0081 Ib to 1.0254 Ib when sinking. Sinking passes through two mirrors, and Q8 sits at VDD/2 while Q7 is a diode, so the sink runs 1% to 2.5% high.

## Behavioural model

veriloga/ota_tanh.va is the amplifier as a tanh transconductor for system simulation. `make` compiles it with openvaf into build/osdi/ota_tanh.osdi, and signoff/ota.toml loads it through `[spice] osdi` with its card veriloga/ota_tanh_tt.lib.

- The output current is Ipos tanh(x) for x at or above zero and Ineg tanh(x) below, with x = kappa (V(INP) - V(INN) - Vos) / (2 UT) and UT = kT/q at the simulator's temperature. Ipos and Ineg are Ib times the tail's ratio times the sourcing or sinking asymptote.
- Ib is the current into IBIAS, which the model takes through an exponential diode that passes 100 nA at the reference's gate voltage. The model therefore follows Ib from 10 nA to 100 nA without a parameter.
- An output conductance of Gm / gain acts about VDD/2, with Gm = kappa Itail / (2 UT).
- Near either rail the current of the side that drives is scaled by 1 - exp(-V/UT), where V is the output device's drain voltage, as for a device in weak inversion.
- VDD draws 2 Itail, split as the two pair branches, Q6's copy of I2 and the output devices draw it.

Each parameter is given at tt at the nine grid points of -40, 27 and 125 C by 2.2, 3.3 and 3.6 V. The model interpolates quadratically through the three temperatures and the three supplies, and holds the end value outside them. Kappa's second index is the input common mode, at half of each supply, because the pair's source follows its gates. `make model` (python -m rocksalt.views.model) writes the card from the sizing code, and no parameter is fitted to the extracted sweep that the model row judges.

| Parameter | At tt, 27 C, 3.3 V | Source |
|---|---|---|
| kappa | 0.7959 | tanh-intercept bench (rocksalt.sizing.tanh_kappa) on pair_n with a 100 nA tail and its gates at VDD/2, so that the common source sits where it does in the amplifier |
| Vos | +0.461 mV | systematic offset of the sizing equations, -((1 + e34) - (1 + e56)(1 + e78)) UT / kappa, from the mirrors' drain voltages and the table's Early voltages |
| tail ratio | 1.00137 | the tail's error at the pair's common source, from the device tables (rocksalt.sizing.tail) |
| sourcing asymptote | 1.00179 | 1 + e34 with all of Ib through Q3 and Q4's drain at VDD/2 |
| sinking asymptote | 1.01588 | (1 + e56)(1 + e78) with all of Ib through Q5, Q6's drain at VDD - VGS7 and Q8's at VDD/2 |
| gain | 3153 (69.97 dB) | kappa / (UT (1/VN + 1/VP)) with the table's Early voltages of Q7/Q8 and Q3/Q4 at VDD/2 and the kappa above |
| IBIAS voltage and slope | 0.718 V, 0.733 | the reference's gate voltage at 100 nA and the kappa_wi of its long bottom device, from the device table |

The extracted block's dc bench at the same condition gives kappa_tanh 0.7958, asymptotes of 1.0033 Ib sourcing and 1.0175 Ib sinking, a systematic offset of +0.438 mV and a gain of 69.67 dB.

The model row over the nine conditions of tt, from the sign-off run above:

| Temperature | 2.2 V | 3.3 V | 3.6 V |
|---|---|---|---|
| -40 C | 0.454% | 0.349% | 0.344% |
| 27 C | 0.390% | 0.327% | 0.301% |
| 125 C | 0.380% | 0.295% | 0.265% |

The largest differences lie on the shoulders of the tanh, 28 mV to 52 mV from the origin, where the model's shape and the pair's part company. At the origin and at +-300 mV the two agree within 0.2% of Ib. The limit is 5%. The row is set at 100 nA. At 10 nA, which no row judges yet, `signoff sim signoff/ota.toml model --corner tt --at ib=10n` gives 0.73% to 1.33% over the same nine conditions, worst at -40 C and 3.6 V.

tests/test_model.py compiles the model and runs it in ngspice at 27 C and 3.3 V. At Vdiff = +50 mV, with the inputs about VDD/2, its output current agrees within 1% with Ipos tanh(kappa (0.05 - Vos) / (2 UT)) computed in the test from the card (64.4 nA), and also with the same expression without Vos, which lies 0.6% higher. The same holds at -50 mV with Ineg, at 125 C, and at Ib = 10 nA with a tenth of the current. A card with a different offset at every grid point shows that each point is used where it stands, between points and beyond them. The doubled_kappa fault doubles kappa in the source, and the row fails with 30.7% to 31.0% at all nine conditions.

The openvaf on this machine (OpenVAF-reloaded, which prints no release number) computes a call of an analog function wrongly when it stands among the arguments of another call of the same function. The model then read the 125 C row at every temperature, and the grid test found it. The interpolation now takes each row into a variable of its own first.

The model carries no mismatch, noise or frequency response, and it is judged only at tt, as its row says. Offset, noise and stability are simulated on the transistor netlist.

## Tail headroom

The pair's common source CS sits at 0.396 V at least (ss, -40 C, 2.2 V, 100 nA) and 0.443 V at 10 nA there (`signoff sim signoff/ota.toml gm --schematic`). The tail bench puts its knee at 0.229 V at most (ss, 125 C), and its error rows are signed off with the output at 0.35 V, so the tail keeps at least 46 mV above the point where its error is signed off and 167 mV above the worst knee. The stretch row tail_headroom prints this figure in every run.

## Noise

The noise referred to the input at tt, 27 C, 3.3 V is 1692 nV/rtHz at 10 Hz and 279 nV/rtHz at 1 kHz. Over the 45 conditions it runs from 1400 to 2078 nV/rtHz at 10 Hz and from 218 to 376 nV/rtHz at 1 kHz, least at ff, -40 C, 3.6 V. The specification sets no limit, so the two stretch rows only print the figures.

For a check of the white part, each of the eight devices in the signal path carries 50 nA in weak inversion with a current noise of 2qI, and every one reaches the output with a gain of 1. The output current noise is then 16 q (50 nA), and over the bench's Gm of 1.547 uS that gives 231 nV/rtHz at the input. The flicker noise at 10 Hz, scaled as 1/f, adds about 169 nV/rtHz at 1 kHz, and the two together give 286 nV/rtHz against the bench's 279.

## Faults

Each fault is a patch in tests/faults/ that `signoff run` applies to a copy of the project, which it then builds with `build/venv/bin/python -m rocksalt.build` (the model's fault with `make osdi`), extracts and simulates at every corner and condition of the row that the entry names. The results are those of the run of the table above.

| Entry | Patch | Must fail | Result |
|---|---|---|---|
| doubled_tail | doubled_tail.patch: tail_n_bottom DBABD/DBABD and tail_n_top DBABBABD, both stated 1:2 | spec:supply_current | caught, 4.01594 at ff, 125 C, 3.6 V, all 45 conditions outside the limit |
| half_length_output | half_length_output.patch: every B unit of mirror_n (Q8) drawn and netlisted at 4u x 5u | spec:gain_db | not caught, a listed miss: 61.94 dB at worst (ss, -40 C, 2.2 V), 61.94 to 63.74 dB over the 45 conditions |
| half_length_output_offset | the same patch | spec:offset_systematic | caught, 24.717 mV at ss, 125 C, 2.2 V, all 45 conditions outside (13.22 mV to 24.72 mV) |
| open_mirror_gate | open_mirror_gate.patch: no gate contact on any B unit of mirror_n | lvs | caught, the layout has 20 nets against the schematic's 16 and D6 reaches no Q8 gate |
| open_mirror_gate_gain | the same patch | spec:gain_db | caught, -84.28 dB at sf, 125 C, 3.3 V, all 45 conditions outside (-84.3 dB to +4.9 dB) |
| doubled_kappa | doubled_kappa.patch: the model's tanh argument with twice its kappa, built by `make osdi` | spec:model_tracking | caught, 31.01% at tt, -40 C, 3.6 V, all 9 conditions outside (30.68% to 31.01%) |

The outputs are sized for the 54 dB stretch row, so Q8 at half its length keeps 61.94 dB against the 40 dB row, 5.42 dB under the clean block's 67.36 dB at the same condition. doc/sizing.md predicted 61.3 dB at worst. The design is not weakened to catch it, and the miss stands in signoff/pending with that figure. The same patch leaves Q7:Q8 near 1:2, and the copy needs 24.7 mV of input at its worst, against the 24.6 mV that doc/sizing.md predicts for an exact 1:2.

With the gate contacts left out, each Q8 unit's gate is a poly island of its own. tests/test_open_gate.py builds a patched copy, takes the netlist that signoff's pex check extracts from it, and shows that none of the four Q8 gates reaches a port, a drain, a source or another device's gate through the wiring, while in a clean copy all four share one net with Q7's gates. The benches set `.option rshunt=1e15`, so ngspice solves the floating gates and the gain row fails on its figures rather than on a crashed run.

## Cost

`signoff run signoff/ota.toml -v`, run by `make datasheet` at 662bc9f, took 377 s of wall time and 43.5 core-minutes (2549.7 s user and 58.0 s system on 8 cores), against the ota budget of 30 core-minutes in the design review table (R6), so the budget is still missed. At build order step 6 the same command took 561 s and 60.7 core-minutes on a busier machine. The model row adds nine runs at tt, each a few seconds of CPU, and its fault nine more. The extracted netlist holds 1645 resistors, and an operating point of it takes about 1.34 s of CPU against 0.62 s on the schematic (`signoff sim signoff/ota.toml offset --corner tt --at temp=27 --at vdd=3.3 --samples 300`, 402.5 s and 186.6 s of user time for 301 runs). The Monte Carlo of offset_sigma is 1800 of those runs, about 41 core-minutes. The six fault entries take 68 s of wall time of the run.
