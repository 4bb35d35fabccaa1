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

Each bench is a deck in benches/ that holds the block as xdut, feeds Ib into IBIAS from a current source returning to VSS, and sets `.option rshunt=1e15`. The benches that rows judge at both 10 nA and 100 nA (offset, ac, swing, supply and cmr) solve 100 nA first, then set the source to 10 nA with `alter` and solve again in the same run. They print the 10 nA figure under its own name, with `_10n` before the unit (gain_10n_db, offset_10n_mv), and divide each share of Ib by the bias at which it was taken. A run is one die, since `alter` keeps the circuit and its mismatch, so the Monte Carlo rows at the two biases draw from the same samples. The gm bench sets its two biases in the same way. The dc, noise and model benches run at the deck's parameter ib, 100 nA unless a row sets it.

Every bench but cmr sets `noopiter`. It skips the direct Newton iteration of the operating point and goes straight to gmin stepping, because the direct iteration fails on the extracted block at most conditions and ngspice fell back to gmin stepping anyway after it. The cmr bench starts its sweeps at 0 V, where the direct iteration converges in most runs (Cost, below). No bench calls `reset`, so the options stay on their dot card.

| Bench | Deck | Set-up | Figures |
|---|---|---|---|
| offset | ota_offset.sp | the block as a unity-gain follower, OUT on INN and INP at VDD/2, so that OUT settles at VDD/2 less the offset with no output current | offset_mv, offset_10n_mv, each V(INP) - V(OUT) |
| dc | ota_dc.sp | Vdiff swept over +-300 mV in 2 mV steps about VDD/2, output held at VDD/2, then AC Gm at Vdiff = 0; the post script rocksalt.sizing.dc_fit fits I = c + a tanh(k (V - v0)) | gm_us, gm_tanh_us, gm_agreement_pct, kappa_tanh, isat_pos_ratio, isat_neg_ratio |
| swing | ota_swing.sp | Vdiff at +300 mV and -300 mV, output swept from 0.25 V to VDD - 0.25 V in 0.5% steps of the range | iout_min_ratio and iout_min_10n_ratio, each with its sourcing and sinking parts |
| ac | ota_ac.sp | unity-gain DC servo through 1e12 H, 1 F from INN to ground, 1 pF load; AC on INP, then on VDD, each swept from 0.1 Hz to 1 MHz at 10 points a decade, and the figures read from the sweeps with `meas` | gain_db at 1 Hz, psrr_db at 1 kHz and their 10 nA figures gain_10n_db and psrr_10n_db; the sweeps in ota_ac_sweep.txt and ota_ac_sweep_10n.txt |
| gm | ota_gm.sp | output held at VDD/2, AC Gm at Ib = 100 nA and 10 nA | gm_ib_100n, gm_ib_10n (Gm/Ib in 1/V), gm_ratio, cs_100n_v, cs_10n_v |
| supply | ota_supply.sp | output held at VDD/2, operating points at Vdiff = 0, +300 mV and -300 mV | supply_ratio and supply_10n_ratio, each the greatest of the three |
| noise | ota_noise.sp | the ac bench's servo, .noise from 10 Hz to 1 kHz referred to INP | noise_10_nv, noise_1k_nv |
| cmr | ota_cmr.sp | output held at VDD/2, the inputs' mean swept from 0 V to VDD in 10 mV steps at Vdiff = +5 mV and again at -5 mV, into ota_cmr_sweep.txt at 100 nA and ota_cmr_sweep_10n.txt at 10 nA; the post script rocksalt.sizing.cmr takes Gm as the difference over 10 mV and finds where it leaves 10% of its value at VDD/2, refuses a block whose Gm there is under 1 Ib per volt, and refuses a sweep whose bias column is not the bias of its file | cmr_gm_mid_us, cmr_low_v, cmr_high_v, cmr_high_below_vdd_v, and the same four with `_10n` |
| model | ota_model.sp | the dc bench's sweep on the block and on the tanh model side by side, from one supply and one pair of input sources, each with its own Ib source and held output | model_error_pct, the largest difference over the sweep as a share of Ib |

The tanh fit refuses a sweep whose ends are not flat (the slope of the last step at either end above 2% of the slope at the centre) or whose largest residual passes 1% of the fitted half span, because both mean that one side is clipped. The clean amplifier reaches 0.52% and 0.19% at worst.

## Rows after extraction

The figures below come from `signoff run signoff/ota.toml -v` at 3ab38cf (build order step 9, both biases in one run and the offset bench as a follower), the run of `make datasheet`, on the layout with RC parasitics (835 fF and 1645 resistors of wiring), which passed drc, lvs (70 devices and 6 ports), pex and every row of the specification, and ended in SIGNOFF OPEN for the listed miss of the half-length fault alone. Every worst figure of the specification's rows but offset_sigma is the one that the runs of build order steps 7 and 8 gave to the digits shown, and offset_sigma moved from 1.882 mV to 1.881 mV (Cost, below). Its table is build/signoff/ota/spec/table.md. Every row runs at the five corners and at each combination of -40, 27 and 125 C with 2.2, 3.3 and 3.6 V, 45 conditions. model_tracking runs at tt only, at the nine combinations of temperature and supply. The schematic figures are those of build order step 5, from the same command on build/spice/ota.spice before the layout existed, but for model_tracking, whose schematic figure is from `signoff sim signoff/ota.toml model --schematic --corner tt`.

| Row | Limit | Worst after extraction | Condition | Worst on the schematic | Condition |
|---|---|---|---|---|---|
| gain_db | at least 40 dB (stretch 54 dB) | 67.36 dB | ss, -40 C, 2.2 V | 67.36 dB | ss, -40 C, 2.2 V |
| gm_ratio | 0.8696 to 1.15 | 1.0117 to 1.0261 | ff, 125 C, 3.6 V and ss, -40 C, 2.2 V | 1.0099 to 1.0261 | ff, 125 C, 3.6 V and ss, -40 C, 2.2 V |
| offset_sigma | at most 6 mV | 1.881 mV (40 samples) | fs, -40 C, 3.6 V | 1.509 mV (40 samples) | sf, 125 C, 2.2 V |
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

## At 10 nA

Four rows of our own repeat gain_db, swing, supply_current and offset_sigma at Ib = 10 nA, at the specification's limits and at every corner, temperature and supply. They judge the 10 nA figures that the benches print beside those at 100 nA (gain_10n_db, iout_min_10n_ratio, supply_10n_ratio and offset_10n_mv), so they share the runs of the rows at 100 nA. Each holds at all 45 conditions, so all four are binding. The figures are those of the run of the table above.

| Row | Limit | Worst at 10 nA | Condition | The same figure at 100 nA |
|---|---|---|---|---|
| gain_db_10n | at least 40 dB | 63.13 dB | ff, 125 C, 2.2 V | 67.36 dB (ss, -40 C, 2.2 V) |
| swing_10n | at least 0.9 | 0.9670 | ff, 125 C, 3.6 V | 0.9884 (ss, -40 C, 2.2 V) |
| supply_current_10n | at most 2.3 | 2.0441 | ff, 125 C, 3.6 V | 2.0099 (ff, 125 C, 3.6 V) |
| offset_sigma_10n | at most 6 mV | 1.899 mV (40 samples) | ss, -40 C, 3.6 V | 1.881 mV (fs, -40 C, 3.6 V) |

At tt, 27 C, 3.3 V the block gives 71.26 dB of gain at 10 nA against 69.67 dB at 100 nA, a swing of 1.0000 and a supply ratio of 2.0062. At -40 C the gain at 10 nA is 70.3 dB to 71.4 dB, above that at 100 nA. At 125 C the gain falls to 63.1 dB to 65.0 dB, and the swing and supply rows are worst there too.

The cause is leakage, which does not scale with Ib. A probe of the extracted netlist at ff with Ib = 0, the inputs at VDD/2 and the output swept from 1.0 V to 1.2 V (`signoff sim` with a scratch bench, not committed) found 46 pS to 79 pS of conductance at OUT at 125 C (2.2 V and 3.6 V) and 0.25 nA to 0.43 nA drawn from VDD, against at most 1.4 pS and 0.005 nA at -40 C. With Ib = 10 nA the same probe reads 79 pS to 97 pS at OUT at 125 C, so the leakage is most of the output conductance, and the gain at 10 nA loses 6.3 dB to 7.6 dB between -40 C and 125 C at the same corner and supply. The 0.43 nA from VDD is the 0.04 Ib by which the supply ratio rises at ff, 125 C, 3.6 V, and the swing loses a current of the same order there (0.033 Ib). At 100 nA the same leakage is a tenth as large against Ib, and the gain loses at most 0.46 dB between the two temperatures.

## Input common-mode range

The Pierce oscillator's regulator will take its inputs 0.1 V to 0.3 V under VDD at 2.2 V. Rows of our own hold the range at every corner, temperature and supply: cmr_low, the bottom of the range, at most 1.0 V, and cmr_high_below_vdd, VDD less the top of the range, at most 0.1 V, at 100 nA, and their twins cmr_low_10n and cmr_high_below_vdd_10n at 10 nA, 45 conditions each. All four hold everywhere and are binding. Gm stays within 10% of its value at VDD/2 all the way up to VDD at every condition, so cmr_high_below_vdd and cmr_high_below_vdd_10n read 0 V throughout.

| Corner | Bottom at 100 nA | Bottom at 10 nA | Top |
|---|---|---|---|
| tt | 0.532 V to 0.695 V | 0.384 V to 0.579 V | VDD |
| ss | 0.575 V to 0.742 V | 0.421 V to 0.624 V | VDD |
| ff | 0.488 V to 0.646 V | 0.345 V to 0.533 V | VDD |
| sf | 0.553 V to 0.718 V | 0.402 V to 0.601 V | VDD |
| fs | 0.510 V to 0.671 V | 0.364 V to 0.557 V | VDD |

In every cell the lower figure is at 125 C and 2.2 V and the higher one at -40 C and 3.6 V (the run of the table above).

The bottom is set by the tail. As the inputs fall, the pair's common source CS follows them with a slope of kappa, and when CS comes down to the tail's knee the tail current falls, and Gm with it. At tt, 27 C, 2.2 V and 100 nA the tail bench puts the knee, where the current is 1% down, at 0.186 V. With the exponential knee of weak inversion the current is 10% down ln(10) UT lower, at 0.127 V. The gm bench puts CS at 0.493 V with the inputs at VDD/2, and the dc bench gives kappa_tanh = 0.773, so the estimate is 1.1 V - (0.493 V - 0.127 V) / 0.773 = 0.626 V. The cmr bench gives 0.625 V there, on the schematic and on the extracted netlist alike. tests/test_cmr.py repeats the estimate from the three benches on the schematic and holds the bench within 30 mV of it. At 10 nA the bottom lies 0.11 V to 0.15 V lower at the same condition, because the pair needs less gate-source voltage and the tail's knee is lower. It is lower when hot too, where the thresholds fall.

With the six gate contacts of the tail's top array taken out of the built GDS, the tail does not conduct, Gm at VDD/2 falls to 2 pS, and the cmr bench's post script fails the run, so the four common-mode rows go unmeasured and fail. tests/test_cmr.py makes that change and runs the bench at tt, 27 C, 2.2 V.

The top is set by the pair's drains. D1 and D2 sit one PMOS source-gate voltage under VDD, and Gm falls once CS rises to within a few UT of them. The pair's source is more than 1 V above its bulk there, and the body effect raises its gate-source voltage above the PMOS diode's. At ff, -40 C, 2.2 V on the schematic with the inputs at VDD, CS is at 1.375 V (Vgs of 0.825 V) and D1 at 1.543 V (a source-gate voltage of 0.657 V on Q3), so the pair still keeps 168 mV across it. A probe that swept the inputs 1 V past VDD on the schematic (tt, ss and ff at -40 C and 125 C, 2.2 V, 100 nA) found Gm leaving the band 0.12 V to 0.21 V above VDD. Between VDD/2 and VDD, Gm rises by 3.2% to 5.6% on the schematic, because kappa grows with the body effect as well.

## Corner crossings

The specification's corners pair slow MOS with slow passives, and the sign-off runs each of them at every temperature and supply. The study studies/ota_crossings.toml adds the crossings that a die can show: ss at -40 C, sf and fs at -40 C and at 125 C, ss MOS with res and cap at bcs, and ff MOS with res and cap at wcs at both temperatures. Each runs at 2.2 V and 3.6 V and at Ib = 10 nA and 100 nA, with tt at 27 C beside them for reference. It runs the shortest benches (ac, gm, offset without mismatch, swing, supply, dc and cmr) on the extracted netlist, by hand and never in CI. Each row at 10 nA is a twin of its row at 100 nA, named with `_10n` and judging the bench's 10 nA figure, but for gm_agreement, whose dc bench still takes ib from the row. `signoff run studies/ota_crossings.toml --only spec -v -j 4` took 54.9 s of wall time and 3.3 core-minutes on the tree of 3ab38cf, against 4.7 core-minutes at 8712494 before the benches solved both biases in one run. The table below is printed from that run's spec/values.csv by `build/venv/bin/python -m rocksalt.sizing.crossings`, which shows each twin on its bias's line, and each cell is the worst of the two supplies. The gm rows set their own bias, so both lines of a crossing show the same gm_ratio and tail_headroom.

| Crossing | Ib | gain_db | gain_stretch_db | psrr_db | gm_ratio | tail_headroom | offset_systematic | swing | supply_current | gm_agreement | cmr_low | cmr_high_below_vdd | Holds |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10nA | 70.32 | 70.32 | 72.86 | 1.018 | 0.4933 | 0.3947 | 0.9988 | 2.008 | 0.1042 | 0.5127 | 0 | every row |
| tt | 100nA | 67.96 | 67.96 | 83.69 | 1.018 | 0.4933 | 0.493 | 0.9949 | 2.005 | 0.4552 | 0.6429 | 0 | every row |
| ss_cold | 10nA | 70.33 | 70.33 | 77.86 | 1.026 | 0.3962 | 0.3489 | 0.9959 | 2.006 | 0.1431 | 0.6239 | 0 | every row |
| ss_cold | 100nA | 67.36 | 67.36 | 91.05 | 1.026 | 0.3962 | 0.4659 | 0.9884 | 2.004 | 0.6653 | 0.7415 | 0 | every row |
| sf_cold | 10nA | 70.36 | 70.36 | 77.49 | 1.025 | 0.415 | 0.3562 | 0.9967 | 2.007 | 0.1408 | 0.6006 | 0 | every row |
| sf_cold | 100nA | 67.4 | 67.4 | 90.03 | 1.025 | 0.415 | 0.4766 | 0.9893 | 2.004 | 0.6486 | 0.7178 | 0 | every row |
| sf_hot | 10nA | 63.21 | 63.21 | 62.02 | 1.014 | 0.5757 | 1.128 | 0.977 | 2.036 | 0.282 | 0.4599 | 0 | every row |
| sf_hot | 100nA | 67.4 | 67.4 | 75.61 | 1.014 | 0.5757 | 0.5881 | 0.9955 | 2.009 | 0.3257 | 0.5894 | 0 | every row |
| fs_cold | 10nA | 70.42 | 70.42 | 77.07 | 1.024 | 0.4534 | 0.3704 | 0.9975 | 2.007 | 0.1363 | 0.5567 | 0 | every row |
| fs_cold | 100nA | 67.49 | 67.49 | 88.23 | 1.024 | 0.4534 | 0.4991 | 0.9905 | 2.005 | 0.6359 | 0.6711 | 0 | every row |
| fs_hot | 10nA | 63.62 | 63.62 | 65.79 | 1.014 | 0.613 | 0.9439 | 0.9808 | 2.03 | 0.2448 | 0.43 | 0 | every row |
| fs_hot | 100nA | 67.55 | 67.55 | 75.62 | 1.014 | 0.613 | 0.5973 | 0.9955 | 2.008 | 0.3165 | 0.5477 | 0 | every row |
| ss_bcs_cold | 10nA | 70.33 | 70.33 | 77.86 | 1.026 | 0.3962 | 0.3489 | 0.9959 | 2.006 | 0.1431 | 0.6239 | 0 | every row |
| ss_bcs_cold | 100nA | 67.36 | 67.36 | 91.05 | 1.026 | 0.3962 | 0.4659 | 0.9884 | 2.004 | 0.6653 | 0.7415 | 0 | every row |
| ss_bcs_hot | 10nA | 63.65 | 63.65 | 67.6 | 1.015 | 0.5574 | 0.8566 | 0.9841 | 2.027 | 0.1683 | 0.4829 | 0 | every row |
| ss_bcs_hot | 100nA | 67.43 | 67.43 | 77.93 | 1.015 | 0.5574 | 0.5578 | 0.9952 | 2.008 | 0.3245 | 0.6118 | 0 | every row |
| ff_wcs_cold | 10nA | 70.45 | 70.45 | 75.91 | 1.024 | 0.4735 | 0.3832 | 0.9983 | 2.008 | 0.1345 | 0.5327 | 0 | every row |
| ff_wcs_cold | 100nA | 67.53 | 67.53 | 87.04 | 1.024 | 0.4735 | 0.5112 | 0.9915 | 2.005 | 0.6188 | 0.6464 | 0 | every row |
| ff_wcs_hot | 10nA | 63.13 | 63.13 | 58.3 | 1.013 | 0.6325 | 1.523 | 0.967 | 2.044 | 0.4145 | 0.4063 | 0 | misses psrr_db (stretch) |
| ff_wcs_hot | 100nA | 67.52 | 67.52 | 72.53 | 1.013 | 0.6325 | 0.6529 | 0.9955 | 2.01 | 0.3266 | 0.5241 | 0 | every row |

Every binding row holds at every crossing and at both biases. The passives change nothing. The block holds no resistor or capacitor device, and the extraction gives wiring only, so ss with res and cap at bcs gives the figures of ss with wcs to the last digit. The MOS crossings at 100 nA are conditions that the sign-off already runs, and they give its figures.

The one miss is the psrr_db stretch row at 10 nA, 58.30 dB at ff, 125 C, 3.6 V against its 60 dB. The specification sets that row at 100 nA, where the same crossing gives 72.53 dB. PSRR is taken at 1 kHz, above the amplifier's dominant pole, which lies near 10 Hz at 10 nA with the 1 pF load. There the gain from INP is Gm over the load's admittance and falls tenfold with Ib, while the gain from VDD at 1 kHz falls only from -28.4 dB at 100 nA to -34.1 dB at 10 nA at that crossing (ota_ac_sweep.txt of the two runs). The ratio therefore loses 14 dB. At -40 C it loses 11 dB (ff with wcs, 3.6 V, from 87.0 dB to 75.9 dB). The miss is listed with its figure in the study:corner_crossings row of signoff/pending, and the design is not changed for it, because the specification's row at 100 nA is met.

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

The design budget gives the ota configuration 45 core-minutes of simulation (design review, R6). `signoff run signoff/ota.toml -v -j 8` at 3ab38cf took 243.9 s of wall time and 26.9 core-minutes (1549.9 s user and 63.0 s system on 8 cores), against 758.4 s and 91.9 core-minutes (5407.1 s user and 109.9 s system) for the configuration of 5c712a5 run the same way on the same machine. Both were timed as whole processes with /usr/bin/time, one run each. The two figures include drc, lvs, pex and the six fault entries, which took 53 s of wall time of the run at 3ab38cf. A clean clone's .ci/run at acad600 (`git clone . /tmp/clean && cd /tmp/clean && CI=true bash .ci/run`) took 418 s of wall time and 32.3 core-minutes (1842.9 s user and 97.6 s system), against 877 s and 93.9 core-minutes recorded for 5c712a5 when it landed.

Two changes make the difference. The benches that rows judge at 10 nA and at 100 nA (offset, ac, swing, supply and cmr) solve both biases in one run, so the 10 nA rows share the runs of those at 100 nA, and the runs fall from 4149 to 2169. The other lever is `noopiter`, on every bench whose operating point fell back to gmin stepping after a failed direct Newton iteration. The offset bench is also a follower now, in place of the servo of 1e10 V/A that held the output at VDD/2.

Each bench's cost was measured with `/usr/bin/time signoff sim signoff/ota.toml BENCH -j 8` at 5c712a5 and at 3ab38cf, one run each, the offset bench with `--samples 10` (945 and 495 runs). A run's cost is the user and system time less 3.6 s, which is what signoff sim spends on extraction and set-up (a sim of one noise run took 4.1 s, and that run alone 0.5 s in ngspice), divided by the runs. The core-minutes of the whole bench are that cost times the runs of a sign-off. Repeated timings on this machine scatter by about 10%.

| Bench | Runs before | Core-seconds a run before | Core-minutes before | Runs after | Core-seconds a run after | Core-minutes after |
|---|---|---|---|---|---|---|
| offset | 3645 | 1.24 | 75.1 | 1845 | 0.50 | 15.4 |
| ac | 90 | 1.50 | 2.2 | 45 | 0.92 | 0.7 |
| swing | 90 | 1.36 | 2.0 | 45 | 2.21 | 1.7 |
| supply | 90 | 0.88 | 1.3 | 45 | 1.23 | 0.9 |
| cmr | 90 | 1.61 | 2.4 | 45 | 2.97 | 2.2 |
| dc | 45 | 1.52 | 1.1 | 45 | 1.31 | 1.0 |
| gm | 45 | 1.19 | 0.9 | 45 | 0.80 | 0.6 |
| noise | 45 | 0.50 | 0.4 | 45 | 0.50 | 0.4 |
| model | 9 | 1.02 | 0.2 | 9 | 0.90 | 0.1 |
| all | 4149 | | 85.7 | 2169 | | 23.0 |

The Monte Carlo is still most of the cost. Before, the offset bench's servo made the direct iteration fail, and 3597 of its 3645 runs fell back to gmin stepping. At 694 of them dynamic gmin stepping failed as well, and 688 went on to source stepping, all at -40 C or at ff, 27 C, 3.6 V (`grep -l "source stepping" build/signoff/ota/spec/offset/*/run.log` on the run at 5c712a5). The follower with `noopiter` goes straight to gmin stepping, and in the run at 3ab38cf all 1845 runs finished there, none went on to true gmin or source stepping, and none failed (the same grep, and `grep -l "gmin stepping failed"`). An offset run now takes 0.50 s for both biases, about 0.3 s of it reading the models and the netlist. The swing and cmr benches gain least. Their DC sweeps of 201 and up to 361 points dominate, and each bias still needs its own sweeps. The cmr bench keeps the direct iteration, because its sweeps start at 0 V, where the direct iteration converges at every sweep of 34 of its 45 runs (the other 11 fell back to gmin stepping and finished there), and noopiter gave it no measurable saving.

The follower agrees with the servo within 1 uV at tt, 27 C, 3.3 V. tests/test_offset.py runs both forms (the servo form as tests/cases/benches/ota_offset_servo.sp) at two extracted samples there and holds each pair within 1 uV at both biases. Its four pairs differed by 0.09 uV to 0.34 uV in its run on the tree of 3cfbd5f. The servo itself was the less accurate of the two where it needed source stepping. At ff, -40 C, 3.6 V without mismatch the follower gives 0.511211 mV at 100 nA and 0.38323 mV at 10 nA, and the same with reltol=1e-6, abstol=1e-16 and vntol=1e-10, while the servo gave 0.510469 mV and 0.380297 mV and, with those tolerances, a false operating point of 9.28 V. That is the largest move of offset_systematic at any of the 45 conditions (0.145%), and its worst figure moved from 0.65306 mV to 0.65292 mV (ff, 125 C, 3.6 V). At 10 nA the crossing study's offsets moved by up to 2.9 uV at the cold crossings for the same reason. Every other worst figure of the run is that of 5c712a5 to the digits that the table prints, and no figure of another row moved by more than 0.064% at any condition (gm_agreement at sf, 125 C, 2.2 V, from 0.3139% to 0.3141%).

The Monte Carlo rows now draw both biases from the same dies. The 10 nA runs of 5c712a5 already used the seeds of the 100 nA runs, and a run of 10 nA alone equals one that sets 10 nA after 100 nA in the same run, so the sigmas moved only by the servo's error. offset_sigma went from 1.8815 mV (ss, -40 C, 3.6 V) to 1.8810 mV (fs, -40 C, 3.6 V, with ss, -40 C, 3.6 V at 1.8809 mV), and offset_sigma_10n from 1.8984 mV to 1.8989 mV (ss, -40 C, 3.6 V). The largest change of a sigma at any condition is 0.27% (offset_sigma_10n at sf, -40 C, 3.6 V).

Two ways to cut the cost were tried and are not used. ngspice's KLU solver (`options = "klu"` under [spice]) cut 81 runs of the offset bench from 81.9 s to 62.3 s of CPU with the printed offsets and sigmas equal within 0.4 uV (`signoff sim signoff/ota.toml offset --corner tt --at temp=27 --at vdd=3.3 --samples 40`, 40 samples at each bias and the nominal run). On the whole configuration, though, it found false operating points at -40 C and 3.6 V: a swing of -125.3 at fs, a supply ratio of 154.5 at ff and 1499 at tt with 10 nA, a model error of 3956% at tt, and eight dc sweeps that the tanh fit refused (`signoff run` of a copy of signoff/ota.toml with that option, at d39fbb1). With KLU, `noopiter gminsteps=5` also cut one operating point of the offset bench from 961 to 416 iterations and from 0.66 s to 0.42 s, with the offset 0.8 uV away, but it was not run on the whole configuration.
