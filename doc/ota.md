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

The tanh fit refuses a sweep whose ends are not flat (the slope of the last step at either end above 2% of the slope at the centre) or whose largest residual passes 1% of the fitted half span, because both mean that one side is clipped. The clean amplifier reaches 0.52% and 0.19% at worst.

## Rows after extraction

The figures below come from `signoff run signoff/ota.toml -v` on the layout with RC parasitics (835 fF and 1645 resistors of wiring), which passed drc, lvs (70 devices and 6 ports), pex and every row of the specification, and ended in SIGNOFF OPEN only for the pending items of build order step 7. Its table is build/signoff/ota/spec/table.md. Every row runs at the five corners and at each combination of -40, 27 and 125 C with 2.2, 3.3 and 3.6 V, 45 conditions. The schematic figures are those of build order step 5, from the same command on build/spice/ota.spice before the layout existed.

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
| model_tracking | at most 5% | not measured, build order step 7 | | | |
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

## Tail headroom

The pair's common source CS sits at 0.396 V at least (ss, -40 C, 2.2 V, 100 nA) and 0.443 V at 10 nA there (`signoff sim signoff/ota.toml gm --schematic`). The tail bench puts its knee at 0.229 V at most (ss, 125 C), and its error rows are signed off with the output at 0.35 V, so the tail keeps at least 46 mV above the point where its error is signed off and 167 mV above the worst knee. The stretch row tail_headroom prints this figure in every run.

## Noise

The noise referred to the input at tt, 27 C, 3.3 V is 1692 nV/rtHz at 10 Hz and 279 nV/rtHz at 1 kHz. Over the 45 conditions it runs from 1400 to 2078 nV/rtHz at 10 Hz and from 218 to 376 nV/rtHz at 1 kHz, least at ff, -40 C, 3.6 V. The specification sets no limit, so the two stretch rows only print the figures.

For a check of the white part, each of the eight devices in the signal path carries 50 nA in weak inversion with a current noise of 2qI, and every one reaches the output with a gain of 1. The output current noise is then 16 q (50 nA), and over the bench's Gm of 1.547 uS that gives 231 nV/rtHz at the input. The flicker noise at 10 Hz, scaled as 1/f, adds about 169 nV/rtHz at 1 kHz, and the two together give 286 nV/rtHz against the bench's 279.

## Faults

Each fault is a patch in tests/faults/ that `signoff run` applies to a copy of the project, which it then builds with `build/venv/bin/python -m rocksalt.build`, extracts and simulates at every corner and condition of the row that the entry names. The results are those of the run of the table above.

| Entry | Patch | Must fail | Result |
|---|---|---|---|
| doubled_tail | doubled_tail.patch: tail_n_bottom DBABD/DBABD and tail_n_top DBABBABD, both stated 1:2 | spec:supply_current | caught, 4.01594 at ff, 125 C, 3.6 V, all 45 conditions outside the limit |
| half_length_output | half_length_output.patch: every B unit of mirror_n (Q8) drawn and netlisted at 4u x 5u | spec:gain_db | not caught, a listed miss: 61.94 dB at worst (ss, -40 C, 2.2 V), 61.94 to 63.74 dB over the 45 conditions |
| half_length_output_offset | the same patch | spec:offset_systematic | caught, 24.717 mV at ss, 125 C, 2.2 V, all 45 conditions outside (13.22 mV to 24.72 mV) |
| open_mirror_gate | open_mirror_gate.patch: no gate contact on any B unit of mirror_n | lvs | caught, the layout has 20 nets against the schematic's 16 and D6 reaches no Q8 gate |
| open_mirror_gate_gain | the same patch | spec:gain_db | caught, -84.28 dB at sf, 125 C, 3.3 V, all 45 conditions outside (-84.3 dB to +4.9 dB) |

The outputs are sized for the 54 dB stretch row, so Q8 at half its length keeps 61.94 dB against the 40 dB row, 5.42 dB under the clean block's 67.36 dB at the same condition. doc/sizing.md predicted 61.3 dB at worst. The design is not weakened to catch it, and the miss stands in signoff/pending with that figure. The same patch leaves Q7:Q8 near 1:2, and the copy needs 24.7 mV of input at its worst, against the 24.6 mV that doc/sizing.md predicts for an exact 1:2.

With the gate contacts left out, each Q8 unit's gate is a poly island of its own. tests/test_open_gate.py builds a patched copy, takes the netlist that signoff's pex check extracts from it, and shows that none of the four Q8 gates reaches a port, a drain, a source or another device's gate through the wiring, while in a clean copy all four share one net with Q7's gates. The benches set `.option rshunt=1e15`, so ngspice solves the floating gates and the gain row fails on its figures rather than on a crashed run.

## Cost

`signoff run signoff/ota.toml -v` took 561 s of wall time and 60.7 core-minutes (user and system time on 8 cores), against the ota budget of 30 core-minutes in the design review table (R6). The extracted netlist holds 1645 resistors, and an operating point of it takes about 1.34 s of CPU against 0.62 s on the schematic (`signoff sim signoff/ota.toml offset --corner tt --at temp=27 --at vdd=3.3 --samples 300`, 402.5 s and 186.6 s of user time for 301 runs). The Monte Carlo of offset_sigma is 1800 of those runs, about 41 core-minutes. The five fault entries take 116 s of wall time of the run.
