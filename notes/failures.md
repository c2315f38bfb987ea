# Design failures

## Kit well-junction diodes latched the amplifier
With the p-well and n-well junctions of lowba_wells drawn from the kit's
`sky130_fd_pr__model__parasitic__diode_pw2dn` and `..._ps2dn` cards, the follower read 521 mV of error
at tt (535 mV with the pw2dn diodes alone, 6.7 mV with the ps2dn diodes alone) and the operating point of the bottom mirror changed from run to run: BNC above VDD in one,
BNR at 12 mV in another, each with Kirchhoff's current law visibly broken at BNR and BNC by up to
0.7 µA when ammeters were added. A full power-up transient did not finish in 17 minutes.
Cause: both cards carry a series resistance of 900e-12 Ω scaled by the area, about 1e-11 Ω, so a
femtovolt of error is microamperes of current. A lone diode swept in dc gave currents quantised in
steps of 15 µA. Fix: the well junctions are capacitance estimates (0.38 fF/µm² and 0.37 fF/µm of edge)
and their dc currents are left to the vertical bipolars, whose base junctions are the same wells. The
follower then read 6.7 mV and every bench ran in 1 to 6 s.

## Bottom cascode in triode with the stand-in bias
A first stand-in for the bias block biased the bottom cascodes from a zero-body-bias replica at 1.5
times the cascode's current density. With 0.25 µA of input the input cascode sat at 16 to 27 mV of
drain-source voltage, in triode, and the mirror gave 0.21 µA for 0.25 µA (16 % low), which is
systematic offset. Cause: too little forward body bias asked of the cascode. Fix: the bias block's
VMNC replica stack runs the cascode replica at about a third of the cascode's density. Its own bench
(bias_block, probe cascode at 0.3 µA) gives 121 to 145 mV of forward body bias over the five corners.
In the amplifier, where the cascode carries about 0.25 µA, the mirrors bench gives 60 to 79 mV, and the
offset bench without mismatch gives 2.58 mV of systematic offset at tt.

## Unity-gain bandwidth short at fs
With Cc = 40 × 40 µm of MIM (about 3.3 pF), openloop at fs gave 98 kHz against the specification's
100 kHz. Cause: Gm is least at fs (n slow, hot, low supply, high capacitance). Fix: Cc = 35 × 35 µm;
fs now gives 124 kHz, and ff, with the least Cc, keeps 61.5° of phase margin.

## Bias block: half-unit current source ran high
A 0.05 µA half unit drawn as one 1 µm-wide device ran 15 to 30 % high against the 2 µm units.
Cause: narrow-width effect. Fix: two unit devices in series.

## Bias block: VMNC spread over the corners
A 2/10 rail replica in the VMNC stack spread the bottom cascode's forward body bias from 87 to 177 mV
over the corners. Cause: the narrow replica did not follow the 10/10 rail. Fix: a 4/20 replica, now
121 to 145 mV over the corners.

## Bias block bench: ringing pin currents
With the default trapezoidal integration, the disabled pin currents of the bias bench came out wrong
by about 300 nA. Fix: the bench uses gear integration.

## Phase margin under 50° near the top of the range at ff
With the openloop bench reading nine input levels instead of three, ff (1.3 V, 70 °C, low
capacitance) gave 48.7° at VCM = 1.1 V, with the core extracted. The margin falls steadily from
mid-supply to that level. Cause: in the follower the output sits at the common mode, and at 1.1 V
the 1 MΩ load to mid-supply takes 0.45 µA of the second stage's 1.5 µA, so the common-source
device's gm, and with it the output pole, drops by a third. Fix: the stage-2 source is 20 bias units
(2 µA) instead of 15. The same run then gives 58.3° worst at ff, and the supply power at tt rises
from 4.98 to 5.44 µW (`signoff run signoff/lowba.toml`).

## First DRC of the drawn core
The first GDS passed LVS but failed DRC on two counts. Diffusions 0.6 µm apart put their implants
0.35 µm apart, under the 0.38 µm nsdm and psdm spacing (KLayout deck). Rows tapped only at their
ends left diffusion more than 15 µm from a tap (Magic's latch-up rules LU.2, LU.2.1 and LU.3) in the
tail rows, the bottom mirror and the top rails. Fix: 0.65 µm between diffusions, and a tap row
0.4 µm under each of those rows, which also keeps each isolated p-well's tap within 1 µm of its
devices.

## The p-pair fault stopped applying
Once the core was split into halves and drawn, the first cut's fault patch on the core's schematic
no longer applied, and a patch to the schematic would not reach the simulation anyway. Fix: the
crossed p-pair bodies are now a patch to layout/lowba_core.py that swaps the p input row's well taps,
caught by LVS and by the typical follower row.

## Model phase margin 15° above the transistors
The first fit of the macromodel gave 161.5 kHz of unity-gain bandwidth at tt against 158.5 kHz on the
transistors, but 76.9 to 84.5° of phase margin against 62.9 to 77.9°. Cause: the model had no pole in
its first stage, while the held-output run shows the body-driven pairs and the folding mirrors lagging
by 10° at 158 kHz. Fix: the stage current passes through a single-pole lag fitted to that run's phase
up to 1 MHz (1.15 MHz at tt). The model then gave 60.5 to 79.6° against 62.9 to 77.9°, level by level
within 3°.

## Symmetric tanh did not fit the first stage
A symmetric tanh fitted to the first stage's current against differential input put the offset at 8.9 mV
against 2.6 mV from the zero crossing. Cause: the stage sources at most 0.46 µA and sinks more than
0.85 µA, linearly, over ±0.3 V. Fix: one limit for each sign, with gm and offset from a parabola through
the points within 20 mV of zero, and the sweep widened to the whole supply.

## Window edges from the wrong plateau
The window fit failed with no crossing of half the first stage's drive. Cause: the plateau was taken as
the largest current over half the sweep, and with O1 held at 0 V the stage's current includes 0.35 µA
of junction current that is not drive. Fix: the plateau is the current at the second stage's balance
point.

## Linear output stage in the model
With the pull-down linear in V(O1), the model gave -74.3 dB of distortion at tt, VDD/2, full swing,
against -67.0 dB on the transistors. Cause: the pull-down nfet runs at a gm/I of 23 per volt, close to
weak inversion, so O1 moves exponentially with the load current, and that movement feeds back through
Cc and Rout1. Fix: the pull-down is exponential in V(O1), with the fitted gm2 as its slope at the balance
point. The model then gave -64.1 dB there.

## Sparse pivoting garbled the model's ac solution
With the exponential pull-down the openloop deck on the model failed at one or two of its nine levels
("loop gain never falls through 0 dB"). The operating point was right, but the ac solution read
v(out) = 1 with random imaginary parts from 300 Hz up. Cause: the sparse solver's default pivoting,
with the deck's 1 F and 1e12 H loop parts beside the model's entries. Fix: the decks on the model set
pivrel = 0.1; KLU gave the same result.

## Unity-gain bandwidth stretch: smaller Cc alone lost the margin
The stretch row asks for 250 kHz; the design gave 125 kHz at fs with Cc = 35 × 35 µm and 2 µA in the
second stage. A Cc of 24 × 24 µm alone raised fs to 231.8 kHz but left 39.2° of phase margin at ff
(VCM = 1.1 V). Cause: the output pole gm2/CL did not move with the unity-gain frequency. Fix: the
second stage's source doubled to 40 bias units (3 µA at tt) with XMS1 at 40/1, Rz = 0.35 × 90 µm, and
Cc = 22.5 × 22.5 µm. Steps run on the openloop bench, core extracted: 23 × 23 gave 253.4 kHz at fs and
57.4° at ff, 22 × 22 gave 272.4 kHz and 54.8°, 22.5 × 22.5 gave 262.6 kHz and 56.1°. Supply power at
tt rose from 5.44 to 7.27 µW.

## Input bias current stretch: the n pair's own source junctions
The stretch row asks for 5 nA at 70 °C; the design gave 13.5 nA at fs, VCM = VDD − 0.05 V, on INN.
Removing every vertical bipolar of lowba_wells moved it by 0.05 nA, so the current is the n-pair
source junctions' own (jss·AS about two thirds, sidewall one third), 320 mV forward with njs·VT of
about 38 mV. Fix: the n pair and its dummies in nfet_01v8_lvt, whose source sits about 60 mV higher
with the gate at VDD. With the core extracted, fs gave 2.86 nA, at the cost of 115.7 kHz of bandwidth
at fs before the Cc change above, 17.1 mV of offset (from 14.9 mV) and 13.3 % of Gm deviation at sf
(from 10.8 %).

## Model after the stretch change: bandwidth 4 to 5 % high
The first model (a single first-stage lag, an exponential pull-down, no gate-drain capacitance; commit
9969612), fitted by the model bench to the stretch circuit with the core extracted, read a unity-gain
bandwidth 4.7 % (tt), 5.4 % (ff) and 4.2 % (fs) above the transistors and a least phase margin of
50.1° at ff against 56.1° on the transistors. The rows held, the project's margin row by 0.1°. Those
figures come from a rerun on 2026-12-24 of that model on a scratch copy of the present circuits.
Cause of the bandwidth error: XMS1 at 40/1 puts 55 to 58 fF of gate-drain capacitance beside a Cc of
0.91 to 1.16 pF (4.8 to 6.3 %), and the model left it out. Fix (commit ee672a7): the fit reads Cgd
from the second stage's admittances, the first stage's current passes through a slow path (6 to 9 %
of it, through a pole near 100 kHz) and a fast one, and the pull-down runs from weak to strong
inversion in one law. The sign-off run then reads 0.03 to 0.98 % of bandwidth error and a model
margin 2.3 to 2.9° under the transistors'. The three changes were not run apart, so the share of
each in the margin is not known.

## Second-stage source at three quarters of its units
XMS2, 80/4 µm drawn as one device, carries 3.05 µA at tt (branches bench, schematic), not the 4 µA of
the 40 bias units of 2/4 µm that its width stands for. Cause: the kit's pfet_01v8_lvt gives a wide
device less current per micrometre than a 2 µm one. A single-device run at tt (the unit diode fed
0.1 µA, drains at 0.6 V) gave 2.98 µA in one 80/4 device and 4.02 µA in 40 parallel 2/4 units. Fix:
none to the circuit, which meets every row as drawn; its comment and the README now give the cause.
Drawing the source as 30 units of the bias device would track the unit over the corners and is left
for the next change of the second stage.

## Input capacitances unequal
The cin bench on the first drawing of the core read INP 672.9 fF against INN 613.3 fF at tt, a
difference of 9.3 % (8.7 to 10.0 % over the five corners) against the project's own 5 % row. With the
schematic core the difference was 36.2 fF (575.6 against 539.4 fF), exactly the difference of the well
capacitors typed into lowba_wells (CWN1 less CWN2, 26 fF, and CWP1 less CWP2, 10 fF); the extraction
added the other 23.4 fF. Cause: both end dummies of each pair sat in INP's wells, so INP's wells were
the larger. Fix: the redrawn core gives each pair four equal wells, each with its half, a dummy and
a tap, and lowba_wells is taken again from the new drawing by `make wells`. The core configuration's
run then reads 596.3 against 598.0 fF at tt, 0.26 to 0.31 % over the five corners.

## Supply power over 8 µW at ff
The power bench read 8.05 µW at ff (1.3 V, 70 °C) against the project's goal of 8 µW at every
corner, with 7.27 µW at tt. Cause: the supply current barely moves over the corners (5.96 to
6.19 µA, branches bench, schematic), so the 1.3 V supply alone carries ff over. The second stage's
source is the largest branch, 3.10 µA at ff. Fix: XMS2 narrowed from 80 to 68 µm, 2.59 µA at tt and
2.64 µA at ff, with Rz lengthened as below. The sign-off run now reads 6.72 µW at tt and 7.45 µW at
ff, the most of the five corners, on the project's power_all row. The wide device's current stays
within 2.5 % over the five corners (2.57 to 2.64 µA), so drawing it as separate units was not
needed for this change.

## Narrower second-stage source lost phase margin
Narrowing XMS2 alone cost phase margin at ff (VCM = 1.1 V, openloop, core extracted): 53.8° at
72 µm and 51.7° at 66 µm, against 56.1° at 80 µm. The model's margin reads 2.3 to 2.9° under the
transistors', so its row would be expected near 51° at 72 µm and under 50° at 66 µm (the model
bench was not run on those two cuts). Cause: the output pole gm2/CL falls with the current, while
Rz = 0.35 × 90 µm kept the left-half-plane zero well above it.
Fix: Rz = 0.35 × 160 µm (about 160 kΩ at tt) puts the zero on the output pole. At 72 µm, Rz lengths
of 90, 120 and 140 µm gave 53.8°, 56.1° and 57.6° at ff. At 68 µm with 160 µm the sign-off run reads
57.6° at ff (model 55.0°) and 268.7 kHz at fs (from 262.6 kHz), and the 10 mV step at ff overshoots
at most 13.4 % (from 15.0 %). At VDD − 0.05 V, where the source has 50 mV across it, the bandwidth now
falls to 125 to 195 kHz and the gain to 46.2 to 52.1 dB (from 129 to 198 kHz and 46.9 to 52.6 dB); no
row reads those levels.

## Redrawn core: p-pair halves beyond the latch-up distance
With one n-tap strip under each p-pair well, Magic's DRC gave 8 of LU.3 (p diffusion more than 15 µm
from an n-tap) at the top of the 18 µm halves. Cause: the strip sits under the device, 18.4 µm from its
far edge. Fix: a second tap strip above the gate contacts of every p-pair well. DRC is then clean in
both decks.

## Redrawn core: notches between via pads
The first cut gave met3.2 in both decks (and m1.1 in KLayout's) where a 0.3 µm met3 track joined a
0.33 µm via2 pad and a 0.38 µm via3 pad a little apart, and where a dummy's met1 tie met its tap strip
past the strip's end. Cause: pads wider than their wire leave a notch under the spacing rule.
Fix: stubs, tracks and trunks are as wide as the widest pad on them (0.37, 0.38, 0.33 µm), and a tap
strip carries met1 over its whole length.

## Split bottom mirror: 2° less phase margin and a wider Gm curve
Splitting XMB1 and XMB2 (10/10 µm) into 5/10 µm halves, and the 8/4 µm cascodes into 4/4 µm halves,
took the least phase margin at ff from 57.5 to 55.4° and the DC gain from 80.3 to 82.2 dB on the
schematic alone (openloop, `--schematic`). On the extracted cores the margin went from 56.1 (release 1) to
54.4°. At fs the Gm deviation went from 11.7 to 13.7 %, the same on the schematic and the extracted
core. Restoring XMB alone to one 10/10 device (the other halves kept) gives 10.8 %. Cause: a 5 µm
half falls in the kit's 5 to 7 µm model bin, while the 10 µm device was in the bin from 7 µm up, so the
body-driven mirror changes. The fs Gm curve now spans 21.4 % instead of 18.4 %. The model's
two-exponential Gm fit missed it by 2.06 % rms against its 2 % bound (1.77 % on release 1), so the
model bench exited at fs and the Miller-capacitor fault had no clean model_pm row to fail. The fs curve
falls by 14 % over the lowest 0.2 V of the range and is nearly flat above, a bend that no sum of two
exponentials follows. Fix: the model's Gm law gains a logistic roll-off at the bottom of the range,
(gmn · exp(kn x) + gmp · exp(−kp x)) / (1 + exp(−(VCM − Vroll) / Wroll)). A trial fit of that law to the same fs
run missed by 0.01 % rms. In the sign-off run the fitted Vroll sits 0.5 V or more under the range at
tt, ss and sf, and shapes the lowest part of the curve at ff and fs (Vroll −0.36 and −0.13 V, Wroll
0.15 and 0.17 V). The 2 % bound was not moved. Every locked row is met on the new extraction, and the drawing itself adds nothing to either
shift. The margin lost to the split was regained by the second stage's new Rz: the sign-off run reads
56.3° at ff.

## Model: the top of the range 16 to 18 % slow, and phase margin off by up to 3.5°
With the first stage's lag fitted from INP and the output stage as tanh laws with one output resistance
to mid-supply, the model's UGB at VDD − 0.05 V read 11 to 18 % under the transistors' and its margin
drifted by up to 3.5° over the nine levels (model bench, openloop on both). Causes: the follower's loop
runs through INN, whose path to O1 lags 6 to 7° less at 1 MHz than INP's; and the output resistance
centred on mid-supply added 0.3 µA of sink at the top of the range that no device carries, so the
pull-down's current and gm2 there were 25 % low. Fix: each input has its own pair of lags, fitted from
a held run driven at that input, and each output device has its forward less its reverse current with
its own length modulation, fitted from the pull-up alone and the stage's slope at mid-supply. UGB now
agrees within 4.2 % and the margin within 1.1° at every level and corner.

## Model: a second operating point 13 V outside the rails
At sf the openloop deck on the model settled at OUT = −12.7 V, then at +13.4 V. Causes: the pull-down's
limit inom · isink / (inom + isink) changes sign when the reverse current makes inom negative, and the
length-modulation factor 1 + λ (Vds − VDD/2) turns negative far past a rail, so a device sourced
current the wrong way. Fix: the limit uses |inom|, and each factor takes its drain voltage rounded at
zero over 10 mV, which changes nothing inside the rails.

## Model: supply rejection through the reference, wake-up and an OpenVAF fault
The first supply fit read 4 dB optimistic at 100 Hz and the O1 path 40 % small, because the held inputs
sat off the first stage's balance. Fix: the supply deck moves them to the balance first. The old model
scaled the pull-down by the reference current, which cancelled the path from IREF ripple to the output
(27.5 A/A on the transistors); the pull-down now follows O1 alone, as XMS1 does. When the wake node used
limexp, OpenVAF left every ddt(V(vdd, vss)) term out of the AC matrix; a clamped exp is used there. The
enable transient's reference current rang under trapezoidal integration, so the wake deck uses Gear.
The first wake node let 29 % of the bias through at fs the moment EN rose, and the first twake fit,
taken per ampere into IREF, failed at fs; the scale now starts from zero at the rails and twake is
fitted per volt on the reference line.

## Model bench: the Miller-capacitor fault read as an error, not a failure
With the agreement benches in the model bench, the planted quarter-size Miller capacitor left the
faults check without a verdict: at ff the gain-of-2 stage rang so that its step measure failed ("output
moves 9.876 mV for an input step of 10 mV at a gain of 2"), the bench exited 1, and model_pm had no
value to go from pass to fail. Cause: one unmeasurable agreement figure aborted the whole bench.
Fix: each group of agreement figures is measured on its own; a group that cannot be measured is left
unprinted with its reason on stderr, so its rows read no value and fail, while the model's own loop
is still judged. Simulation and fit failures still end the bench with exit 1. The faults check then
reads model_pm 8.9° at ff (transistors 8.5°) and passes.

## Release 2: the class-AB pair does not fit 1.1 V with a standard-threshold pull-down
Single-device runs for the window checks put the pull-up pfet_01v8_lvt (40/0.5) at VSG = 0.465 V and
an nfet_01v8 pull-down (10/0.5) at VGS = 0.600 V for 1.6 µA at ss, 0 °C. The floating control pair
sits between the two gates, so their sum plus the pair's own drop must stay under the supply:
1.065 V of 1.1 V leaves the pair nothing. Fix: the pull-down and its loop (XMNAB and the VABN stack)
in nfet_01v8_lvt, 0.498 V at the same point; the pair then has 137 mV at ss and 144 mV at sf.

## Release 2: the first quiescent current was 2.9 µA at tt
The translinear loops were sized as width ratios, with the stacks in single fingers of 7 µm (p) and
2.5 µm (n) against 5 µm fingers in the output devices. The kit's bins differ by finger width, so the
loops ran 1.8 times high. Fix: every device of the p loop in 5 µm fingers and of the n loop in
2.5 µm fingers, the ratios set by finger counts (1.635 µA at tt in `signoff run signoff/lowba_ab.toml`).

## Release 2: the inner Miller capacitor on both gates left 5 to 8 dB of gain margin
In the open-loop runs made while sizing, with 0.4 to 1.3 pF from OUT to each output gate, the loop
with 1 MΩ had a lightly damped pole pair near 1 MHz: gain margin 5.3 to 8.3 dB at tt whatever the
outer capacitor. Larger capacitors lowered the phase margin at 10 kΩ, where the output stage's gain is near 1. A capacitor between the two gates
changed nothing. Fix: the inner capacitor to the pull-down gate alone (1.35 pF), the outer one
2.3 pF with 120 kΩ of zero resistance. The sizing runs (a deck not kept) then
gave at least 27 dB of gain margin with 10 kΩ and 22 dB with 1 MΩ at tt. In `signoff run
signoff/lowba_ab.toml` at tt the loop reaches 166.5 kHz and 55.8° to 86.9° over the nine levels with
10 kΩ, and 190.0 kHz and 81.7° to 85.8° with 1 MΩ.

## Release 2: the quiescent current spans 0.57 to 2.1 times its tt value over the corners
At tt the output pair idles at 1.635 µA; at sf 0.924 µA, at ss 1.002 µA, at ff 3.088 µA, at fs
3.452 µA (the iq row in `signoff run signoff/lowba_ab.toml`), so the supply reaches 9.63 µW at ff.
Cause: drain-induced barrier lowering at L = 0.5 µm. The stacks' diodes sit at VSD = VSG, which is
0.07 to 0.11 V at the hot corners and 0.45 to 0.5 V cold, while the output devices sit at VDD/2.
One 5/0.5 pfet_01v8_lvt passes 1.9 to 2.2 times more current at VSD = 0.55 V than at 0.1 V with the
same gate (1.4 to 1.5 times at L = 1 µm), and two such diodes stack, so the loops run high when hot.
Longer devices cannot be used in the p loop: at L = 1 µm the pull-up needs VSG = 0.571 V at sf,
0 °C, and the VABP line would fall under 0.1 V. Fixed by the three attempts in the next note.

## Release 2: disabling drove OUT to VDD
When EN fell, the AB lines kept their values: VABN held about 0.5 V, XMNAB pulled X to 0.12 V
against XMPDX, and XMPO drove OUT to VDD. At ss, 0 °C, 1.1 V with the input at 0.25 V, OUT sat at
1.1 V for about 10 µs, 0.55 V past mid-supply, and with 10 kΩ the supply drew 22.7 µA on average
over the 50 µs after the edge. VABP then floated above VDD. Fix: XMCLAMPP and XMCLAMPN in
lowba_bias take VABP to VDD and VABN to VSS while ABEN is low. With them, both lines reach their rails
within 20 ns of EN, the mean supply after disable is at most 0.96 µA (fs, 10 kΩ, the output pair's
leakage), and the disabled current at tt falls from 11.5 nA to 2.2 nA. Two causes of excursion remain
: pulling O1 and Y to VSS carries about 80 mV onto OUT through the Miller capacitors, and at ff
and fs the pull-up's leakage with its gate at VDD, 0.17 and 0.4 µA, holds OUT 0.15 and 0.39 V above
mid-supply through 1 MΩ. Both are taken up in the notes below.

## Release 2: the driver has no current limit in saturation
With the output saturated low (open loop, INP 0.3 V, INN 0.6 V) O1 rises and XMDR drives its mirror
diode with nothing in series. The saturation bench reads 31.5 µA from the supply at tt, 48.4 µA at
ff, against 5.7 µA at rest, with either load. Saturated high, it reads 3.2 to 3.4 µA.
Fixed as the note on the driver's limit below records.

## Release 2: two stacked lvt diodes cannot follow the p loop from sf cold to fs hot
The quiescent bench with node probes (a scratch deck, not kept) showed why the p loop runs high when
hot even at L = 1 µm: at fs, 70 °C, the stack's second diode XMPD2 sat at VSG = VSD = 31 mV, about one
thermal voltage, and XMPAB at VSG = 0. A diode in weak inversion needs about 4 kT/q across it to
saturate; at one kT/q it passes two thirds of its current at that gate voltage, so the stack sets
VABP too low and the loop runs high. From sf, 0 °C, 1.1 V to fs, 70 °C each lvt pfet's VSG at these
densities falls by about 0.40 V. The window needs XMPO's and XMPAB's VSG to sum under 1.0 V at sf
cold, so the stack's two diodes share under 0.2 V at fs hot and one of them always falls under
4 kT/q. No sizing of two lvt pfet diodes holds both ends. Fix: the loops were changed so that the
devices whose drain voltages differ most are long, the p loop's share of the quiescent current is
set by widths, and the control pair's bodies carry forward bias cold (next note).

## Release 2: the quiescent current over the corners, three attempts
Each attempt is the quiescent bench at the five corners, schematic blocks, core extracted, current
normalised to its own tt value (limits 0.75 to 1.5).
- Attempt 1: every loop device at L = 1 µm (XMPO 80/1, XMNO 20/1), the driver at 0.2 µA. 0.67 (sf)
  to 1.34 (ff), VABP 64 mV at sf. Hot improved, cold did not.
- Attempt 2: the control pair and each stack's second device at L = 4 µm, a 400 µm res_high_po
  (about 40 mV) in each stack. 0.876 (sf) to 1.476 (fs), VABP 106 mV at sf. The resistor's voltage
  counts more against kT/q cold than hot, which lifts the cold corners, but res_high_po is 17 %
  higher at fs than at ff, which is hot and slow-resistor at once.
- Attempt 3, built: XMPAB and XMNAB (L = 2 µm) and XMPD2, XMND2 with their bodies on their own gate
  lines, so they are forward-biased by their VSG cold (about 0.1 V more room on VABP at sf) and not
  at all hot; the resistor in the n stack only; the driver at 0.4 µA; the p loop's share set so that
  XMPAB carries about half the control current. 0.841 (sf) to 1.296 (fs) at 1.300 µA at tt, and
  VABP at least 210 mV (`signoff run signoff/lowba_ab.toml`).

## Release 2: the inner loop through the pull-up gate (B1)
With the Miller capacitor on Y alone, the signal reaches X through XMPAB, whose transconductance at
its share of 0.1 to 0.2 µA and X's capacitance put a pole near 0.7 to 1 MHz, inside the inner loop.
When XMPO carries the 10 kΩ load's current it dominates the output stage, and that pole made the
first cut ring at 6.4 MHz. The openloop runs made while sizing (`signoff sim
signoff/lowba_ab.toml openloop` at every corner with both loads) then showed the trade that remains:
- a capacitor from X to Y (XCXY) carries the inner loop past XMPAB: without it the gain margin with
  10 kΩ was 4.4 dB; at 0.5 pF the gain margin with 1 MΩ fell to 10.2 dB; 0.15 pF gave 14 dB both ways;
- a Miller capacitor from OUT to X as well (0.15 to 0.5 pF) raised the 10 kΩ gain margin and took the
  1 MΩ one under 9 dB, as the first cut's note found;
- the inner capacitor on Y: smaller raises the phase margin at the range ends with 10 kΩ (the output
  device in triode) and lowers the gain margin with 1 MΩ cold.
The wells of XMPAB and XMNAB moved off X and Y onto the gate lines, which took 170 and 250 fF off the
two gates; the decoupling that their wells give VABP and VABN cost 1 dB of gain margin with 1 MΩ,
which a 0.88 pF inner capacitor (from 0.72 pF) took back. In `signoff run signoff/lowba_ab.toml`
the least margins are 51.2° with 10 kΩ, 10.5 dB with 1 MΩ (sf) and 11.2 dB with 10 kΩ, and the ring
bench reads at most 0.12 mV.

## Release 2: a source limit on the driver cost 5° of margin
Sixteen VDRN units in XMDR's source held the driver to 1.6 µA, but at 0.4 µA they sat in triode
with a conductance only about four times XMDR's transconductance, which lost a fifth of the
driver's gm: the least phase margin with 10 kΩ fell from 52.5 to 47.1° and the bandwidth at fs to
101.4 kHz. Fix: the limit moved into the mirror, 24 VTP units in each of XMDP1's and XMDP2's sources
(2.4 µA), where it leaves XMDR's gm alone and the mirror's ratio at one. The saturation bench reads
5.5 to 6.0 µA from the supply with the output saturated low, against 31.5 µA on the first cut.

## Release 2: a wide pull-up squeezed the driver's mirror at fs
A 120/1 pull-up gave 50° at the range ends with 10 kΩ but the DC gain with 10 kΩ at fs fell to
55.7 dB: XMPO then idles at VSG = 0.11 V at fs, so XMDP2 has about 4 kT/q across it and leaks
conductance into X. 60/1 keeps XMDP2 at 0.15 V and the gain at 64.2 dB.

## Release 2: disabling threw the pull-up on for a few hundred ns
With the clamps at their first sizes, at sf with the input at VDD − 0.25 V, OUT rose 0.2 V toward VDD
right after EN fell (10 kΩ, `signoff sim signoff/lowba_ab.toml startup --corner sf --at rl=10k`).
XMNAB's p-well now sits on VABN, and the clamp took VABN to VSS in 15 ns, which threw X down 0.2 V
through the well's junction and gate capacitance, so XMPO turned on until XMPDX restored X. Fix:
XMCLAMPP wide, so VABP rises first and turns XMPAB off; XMCLAMPN and XMPDY weak and long, so VABN
and Y fall after X is held; XMPDX 4/0.5. Pulling O1 to VSS (XMPD) also threw OUT 80 to 100 mV down
through XCM1A and XCM1B. In lowba_ab the driver's mirror has no supply once VTP is off, so XMPD was
removed and O1 floats while disabled.

## Release 2: the disabled pull-up leaks into 1 MΩ at fs (open)
Disabled, XMPO has its gate at VDD and leaks about 0.1 µA at fs, 70 °C (the off-state probe at fs:
103.6 nA through XMPO, 170.3 nA through XMPAB from X to Y), so OUT settles that far above
mid-supply through 1 MΩ. The off_rise row (30 mV) is met with 10 kΩ everywhere and with 1 MΩ at
tt, ss, ff (23.2 mV) and sf. Three attempts:
- the first cut's 40/0.5 pull-up: 389 mV at fs;
- 60/1, built: 98.3 mV;
- 20/1 (a run of the startup and window benches, not kept): 31.5 mV, still over the limit, while
  the pull-up then sources only 30.4 µA with 50 mV across it at sf cold, under the 50 µA that 10 kΩ
  needs.
The leakage goes as the pull-up's W/L at its threshold, and 10 kΩ needs W/L of about 60 at sf cold,
so the row stays open with 98.3 mV at fs.
