# Lowba rail-to-rail-input operational amplifier

Lowba is a low-power operational amplifier for the analog front end of a battery-powered
microcontroller on SKY130. It runs from 1.1 to 1.3 V over 0 to 70 °C, draws 5.6 µA at 1.2 V and
typical (6.7 µW, reference current included; sign-off run, core extracted), and accepts inputs over
the whole supply range less 50 mV at either end. The input stage is a complementary pair of body-driven differential pairs: the signal
drives the transistors' bodies while their gates sit at the rails, so both pairs conduct over the
whole input range and their summed transconductance stays within 14 % of its mid-supply value
(13.7 % at fs in the sign-off run, core extracted).
Body-driven cascode mirrors fold and sum the two pairs' currents, and a Miller-compensated
common-source stage drives the output. The amplifier is unity-gain stable with 10 pF of load
(56.3° of phase margin at least, sign-off run, core extracted).

The input core (both pairs, their tails and the summing mirrors) is drawn and extracted; the second
stage, the bias block and the well devices are schematics. The core measures 44.4 × 109.3 µm.

## Sources of the figures

Every figure names the run that made it and whether it comes from the extracted core, the schematic
or the model:

| Run | What it is |
|---|---|
| sign-off | `signoff run signoff/lowba.toml` at the five corners below, 2026-12-24, on the redrawn core. lowba_core is the netlist extracted from its layout (capacitance only); lowba_stage2, lowba_bias and lowba_wells are schematics. Offset uses 50 fixed-seed mismatch samples at tt. |
| datasheet | `make datasheet`, 2026-12-24: `signoff sim` of the gm, openloop, follower, cin, noise, psrr, cmrr, slew, cload and gain2 benches at the five corners and of the offset and overdrive benches at tt, with the same netlists, and the plots in this document. Its figures at each corner are in runs/characterisation.md, written by tools/characterise.py. |
| model | the model bench of the sign-off (and of `make model`, `make model-agreement` and `make thd`), which fits model/lowba.va to block runs of the whole amplifier at each corner and runs the datasheet's benches on both. |
| thd | `make thd`, 2026-12-24: a 1 kHz follower on the model at nine input levels and five corners, and the mid-supply and lowest levels on the transistors at tt. Its record is runs/thd.csv and runs/thd.md. |
| model agreement | `make model-agreement`, 2026-12-24: the model bench at the five corners, core extracted, each shared bench run on the transistors and on the model fitted at that corner. Its record is runs/model_agreement.md, written by tools/model_agreement.py. |
| core | `signoff run signoff/lowba_core.toml` at the same corners, 2026-12-24: DRC, LVS, the Gm row and the cin bench on the extracted core. |
| review | `make review`, 2026-12-24: `signoff sim signoff/lowba.toml step` at each corner, core extracted, and the branches bench at tt with every block from its schematic. |

The five corners are those of the specification's limits:

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 °C | nominal |
| ss | slow n, slow p | 1.1 V | 0 °C | high R, high C |
| ff | fast n, fast p | 1.3 V | 70 °C | low R, low C |
| sf | fast n, slow p | 1.1 V | 0 °C | high R, high C |
| fs | slow n, fast p | 1.1 V | 70 °C | high R, high C |

## Pins

| Pin | Direction | Range | Default condition | Function |
|---|---|---|---|---|
| INP | analog input | VSS to VDD; specified from 0.05 V to VDD − 0.05 V | none; must be driven | non-inverting input, the bodies of one device of each pair |
| INN | analog input | as INP | none; must be driven | inverting input |
| OUT | analog output | 0.09 V to VDD − 0.112 V with at least 60 dB of gain (datasheet, openloop, extracted core) | high impedance with EN low | class-A output, 2.59 µA pull-up at tt (review, branches bench, schematic) |
| EN | digital input | VSS or VDD | none; must be driven | high enables; low stops every branch and leaves OUT floating |
| IREF | current input | sits at 0.50 to 0.59 V (model bench's block runs, extracted core) | sinks its current also with EN low | 100 nA reference current, sunk by the pin |
| VDD | supply | 1.1 to 1.3 V | | |
| VSS | ground | | | substrate and ground |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage VDD | 1.1 | 1.2 | 1.3 | V |
| Temperature | 0 | 27 | 70 | °C |
| Reference current into IREF, from a current source (1 GΩ in the benches) | | 100 | | nA |
| Input common mode | 0.05 | | VDD − 0.05 | V |
| Load, returned to VDD/2 | | 10 pF ∥ 1 MΩ | | |
| Source resistance at each input, as characterised | | 10 | | kΩ |

## Electrical characteristics

Min and max are over the five corners; typ is tt. The follower is the unity-gain connection with the
load above; a source resistance of 10 kΩ feeds each input.

| Parameter | Conditions | Min | Typ | Max | Unit | Run, source |
|---|---|---|---|---|---|---|
| Supply power | reference current included | 6.07 | 6.74 | 7.47 | µW | sign-off, extracted core |
| Supply current | quiescent, output at mid-supply, reference included | 5.52 | 5.62 | 5.75 | µA | model bench's block runs, extracted core |
| Supply current, disabled | EN low, reference current excluded | 0.09 | 0.13 | 28.6 | nA | sign-off (startup bench), extracted core |
| Settling after power-up and after enable | to 30 mV | 26.6 | 27.8 | 27.8 | µs | sign-off, extracted core |
| Follower error | 1 kHz sine, 0.05 V to VDD − 0.05 V, no mismatch | 2.09 | 2.34 | 2.89 | mV | sign-off, extracted core |
| Untrimmed offset | tt, 50 samples: mean 1.68 mV, σ 4.77 mV | | | 16.0 | mV, \|mean\| + 3σ | sign-off, extracted core |
| Input capacitance, each pin | mid-supply, both pins driven together, 10 kHz, amplifier enabled | 553 | 597 | 641 | fF | core (cin bench), extracted core |
| Input capacitance, INP against INN | same | 0.24 | 0.29 | 0.31 | % | core (cin bench), extracted core |
| Input-referred noise density | follower at mid-supply, 1 kHz | 508 | 555 | 611 | nV/√Hz | datasheet (noise), extracted core |
| Input-referred noise density | same, 10 kHz | 330 | 371 | 425 | nV/√Hz | datasheet (noise), extracted core |
| Input-referred noise | same, 10 Hz to 100 kHz | 104 | 118 | 136 | µV rms | datasheet (noise), extracted core |
| Input transconductance at mid-supply | 2π f \|A\| times the Miller capacitance, at 10 kHz | 2.56 | 2.94 | 3.27 | µS | model bench's fit, extracted core |
| Gm deviation from mid-supply | over the input range | 3.1 | 9.2 | 13.7 | % | sign-off, extracted core |
| Largest forward body bias | over the input range | 221 | 283 | 420 | mV | sign-off, extracted core |
| Input bias current | either pin, over the input range, 70 °C | 1.06 | 1.54 | 2.73 | nA | sign-off, extracted core |
| Input pin current, forced differential input | 0 to VDD across the inputs, 27 °C / 70 °C | | 35 / 87 | | nA | datasheet (overdrive bench), extracted core |
| Open-loop DC gain | mid-supply | 79.9 | 83.1 | 83.8 | dB | sign-off, extracted core |
| Open-loop DC gain | at 0.05 V and VDD − 0.05 V | 48.8 | | 64.4 | dB | datasheet (openloop), extracted core |
| Output range with gain of 60 dB or more | interpolated between nine levels | 0.090 | | VDD − 0.112 | V | datasheet (openloop), extracted core |
| Unity-gain bandwidth | mid-supply | 289.8 | 360.2 | 379.8 | kHz | sign-off, extracted core |
| Unity-gain bandwidth | at 0.05 V and VDD − 0.05 V | 142 | | 329 | kHz | datasheet (openloop), extracted core |
| Phase margin | least of nine levels over the input range | 56.3 | 62.7 | 70.0 | deg | sign-off, extracted core |
| Step response, 10 mV | overshoot at 0.1 V to VDD − 0.1 V | 1.5 | | 14.8 | % | review (step), extracted core |
| Step response, 10 mV | settling to 1 % | 2.3 | | 4.1 | µs | review (step), extracted core |
| THD, 1 kHz follower | VDD/2, 0.05 V to VDD − 0.05 V swing | | −77.0 | | dB | thd, model |
| THD, 1 kHz follower | same, on the transistors | | −76.5 | | dB | thd, extracted core |
| THD, 1 kHz follower | nine levels, largest swing inside the range, worst | | | −63.7 | dB | thd, model |
| Supply rejection | follower at mid-supply, ripple at the VDD pin, 100 Hz | 68.3 | 71.1 | 80.6 | dB | datasheet (psrr), extracted core |
| Supply rejection | same, 1 kHz | 64.1 | 64.9 | 66.9 | dB | datasheet (psrr), extracted core |
| Supply rejection | same, 10 kHz | 44.5 | 46.1 | 47.5 | dB | datasheet (psrr), extracted core |
| Supply rejection | same, 100 kHz | 17.5 | 21.4 | 23.6 | dB | datasheet (psrr), extracted core |
| Common-mode rejection, dc | 0.05 V to VDD − 0.05 V, OUT held at mid-supply, no mismatch | 58.7 | 77.0 | 77.0 | dB | datasheet (cmrr), extracted core |
| Offset change over the input range | same | 0.16 | 0.16 | 1.16 | mV | datasheet (cmrr), extracted core |
| Common-mode rejection, 1 kHz | mid-supply | 71.9 | 76.4 | 80.7 | dB | datasheet (cmrr), extracted core |
| Common-mode rejection, 1 kHz | least of nine levels over the input range | 43.1 | 71.2 | 71.2 | dB | datasheet (cmrr), extracted core |
| Slew rate, rising | follower, input stepped 0.1 V to VDD − 0.1 V, 10 to 90 % | 0.209 | 0.216 | 0.223 | V/µs | datasheet (slew), extracted core |
| Slew rate, falling | same step back | 0.347 | 0.433 | 0.492 | V/µs | datasheet (slew), extracted core |
| Large-step settling, rising | to 1 % / 0.1 % of the step, from the input edge | 7.9 / 10.6 | 8.3 / 10.9 | 8.4 / 11.6 | µs | datasheet (slew), extracted core |
| Large-step settling, falling | same | 2.5 / 5.2 | 2.5 / 5.4 | 3.4 / 7.1 | µs | datasheet (slew), extracted core |
| Large-step overshoot, rising | same | 7.5 | 8.8 | 10.2 | % | datasheet (slew), extracted core |
| Largest load capacitance | phase margin ≥ 45° at nine levels, with 1 MΩ | 17.2 | 22.6 | 30.5 | pF | datasheet (cload), extracted core |
| Gain-of-2 overshoot, 10 mV step | Rf = Rg = 1 MΩ | 9.4 | 15.9 | 18.0 | % | datasheet (gain2), extracted core |
| Gain-of-2 overshoot, 10 mV step | Rf = Rg = 10 MΩ, rings at 85 to 102 kHz | 122.7 | 144.4 | 145.2 | % | datasheet (gain2), extracted core |
| Gain-of-2 overshoot, 10 mV step | Rf = Rg = 10 MΩ, 600 fF across Rf | 0.0 | 1.8 | 4.0 | % | datasheet (gain2), extracted core |
| Largest feedback resistance for 10 % overshoot | gain of 2, Rf = Rg | 620 | 734 | 1044 | kΩ | datasheet (gain2), extracted core |

The input capacitance counts the vertical bipolars' base-emitter capacitance, which repeats the MOS
source junction between each input and the pair's source, so it reads a little high. A source
resistance R at an input puts a pole at 1/(2π R Cin), 267 kHz for 1 MΩ at tt.

The specification's power limit of 8 µW applies at 1.2 V, 27 °C and tt, and the project holds the
same limit at every corner. The most is drawn at ff (1.3 V, 70 °C): 5.75 µA, or 7.47 µW. The disabled
current is leakage, 28.6 nA at fs and 7.9 nA at ff, both at 70 °C, and under 0.2 nA at the other
corners.

Noise comes from ngspice's .noise of the follower, referred to the input source, and includes the two
10 kΩ source resistors (0.1 % of the power at 1 kHz). Up to about 10 kHz it is the flicker noise of
the input devices, referred to the input through their body transconductance, and it reaches 3.2 to
3.7 µV/√Hz at 10 Hz. ngspice's devices are silent in transient, so no transient figure here carries
noise. The same bench checks at each corner that the kit's res_high_po, the zero resistor's device,
makes its thermal noise in .noise: its noise against 4kTR reads 1.000 at every corner.

Supply rejection is the ripple at the VDD pin over the ripple at OUT, with the follower at mid-supply
and the load returned to a quiet mid-supply. The reference current comes from the benches' source,
100 nA with 1 GΩ and 1 pF from VDD, and near 100 kHz the ripple that this 1 pF carries into IREF
sets the figure. A reference source with less capacitance to VDD gives more rejection there.

Common-mode rejection is measured with OUT held at mid-supply by the testbench, so the fall of the
open-loop gain at the ends of the range does not enter it: the offset across the pins is read as
the common mode sweeps the whole range in 41 points, without mismatch. At fs (n slow, 70 °C) the
offset rises from 1.28 mV at mid-supply to 2.35 mV at 0.05 V, where the transconductance rolls off,
and this sets the least figures at dc and at 1 kHz.

A rising output is slewed by the class-A pull-up (2.6 µA at tt) into the load and the Miller
capacitor, and a falling one by the first stage's current into the Miller capacitor, so the falling
rate is 1.6 to 2.2 times the rising one. After the large rising step the output overshoots by 7.5 to
10.2 % while O1 recovers from near VSS.

The phase margin falls as the load capacitance grows, because the output pole moves down while the
zero resistor is placed for 10 pF. It reaches 45° at 17.2 pF at ff. At every load in the run, the least
margin is at the level one step below the top of the range.

## Typical curves

Input transconductance against common mode at the five corners, relative to its mid-range value
(datasheet, extracted core). The n pair's share grows towards the top of the range and the p pair's
towards the bottom; the tail split of 7 to 8 units keeps the sum flat.

![Gm against common mode](gm.png)

Open-loop gain and phase at mid-supply, tt, with the follower's load (datasheet, extracted core).

![Open-loop response](openloop.png)

Unity-gain bandwidth and phase margin at nine input levels, five corners (datasheet, extracted core).
At the ends of the range the class-A output has about 50 mV across its source or its sink, so gain and
bandwidth fall there.

![UGB and phase margin against common mode](ugb_pm.png)

Follower error over the 1 kHz full-range sweep (datasheet, extracted core). The error is mostly the
loop's lag at 1 kHz, so the two edges of the sweep differ.

![Follower error](follower.png)

Input-referred noise of the follower at mid-supply at the five corners (datasheet, noise bench,
extracted core). Flicker noise of the input devices dominates up to about 10 kHz.

![Input-referred noise](noise.png)

Supply rejection of the follower at mid-supply against frequency at the five corners (datasheet, psrr
bench, extracted core).

![Supply rejection](psrr.png)

Distortion of a 1 kHz follower against common mode, each level with the largest swing that stays
inside the range (thd, model). The transistor check at tt, VDD/2 and full swing reads −76.5 dB against
the model's −77.0 dB, and at the lowest level (0.16 V, 0.11 V swing) −79.1 dB against −79.2 dB.

![THD against common mode](thd.png)

Untrimmed offset of the 50 mismatch samples at tt (sign-off's offset run, repeated by datasheet,
extracted core).

![Offset histogram](offset.png)

Input pin current against a differential input forced from 0 to the full supply, from a 0 Ω and a
10 kΩ source, at 27 °C and 70 °C (datasheet, overdrive bench, extracted core). The two sources give the
same curve: the forward-biased junctions can only carry the pairs' own tail currents (0.7 and 0.8 µA),
so a pin's dc current stays under 87 nA whatever the source.

![Input current against differential input](overdrive.png)

Layout of the input core (layout/lowba_core.py), 4,846 µm². Each input device is split in two halves,
each in its own well with a narrow dummy tied to the well's net, placed INP, INN, INN, INP. The mirror
halves are placed ABBA and the top rail units in a 3 × 3 array about XMT0.

![Core layout](lowba_core_layout.png)

## Input overdrive

The whole supply may be applied across the inputs without a series resistor: over 0 to VDD of
differential input the pin current is at most 35 nA at 27 °C and 87 nA at 70 °C (datasheet, tt,
overdrive bench, extracted core), far under the stated pin-current limit of 1 µA, so the largest
differential input is the full supply and the series resistance needed to hold that limit is zero. A fast edge still charges the capacitance of the input
wells, so a step of ΔV through a source resistance R draws up to ΔV/R for the length of the edge.

## Feedback resistance

In a non-inverting stage the capacitance of the inverting pin and the resistance Rf ∥ Rg of the
feedback network put a pole in the loop at 1/(2π (Rf ∥ Rg) Cin), 530 kHz for Rf = Rg = 1 MΩ at tt,
close to the loop's unity-gain frequency. The gain2 bench runs a gain of 2 (Rf = Rg, ideal resistors,
a 10 mV step at INP at mid-supply), and its overshoot grows with the resistance:

| Rf = Rg | 100 kΩ | 220 kΩ | 470 kΩ | 680 kΩ | 1 MΩ | 2.2 MΩ | 4.7 MΩ | 10 MΩ |
|---|---|---|---|---|---|---|---|---|
| tt, % | 1.7 | 2.4 | 5.1 | 8.9 | 15.9 | 41.2 | 82.3 | 144.4 |
| ss, % | 1.3 | 1.8 | 3.5 | 6.8 | 13.6 | 39.5 | 81.5 | 145.2 |
| ff, % | 2.2 | 3.6 | 7.2 | 11.2 | 18.0 | 42.3 | 81.6 | 141.3 |
| sf, % | 1.0 | 1.4 | 2.5 | 4.9 | 10.8 | 34.8 | 74.4 | 134.9 |
| fs, % | 1.1 | 1.5 | 2.7 | 4.6 | 9.4 | 30.4 | 66.8 | 122.7 |

The overshoot stays at or under 10 % at every corner for Rf = Rg up to 620 kΩ (ff), that is Rf ∥ Rg up
to 310 kΩ. A larger resistance needs a capacitor Cf across Rf with Cf · Rf ≥ Cin · Rg, which cancels
the pole, so Cf ≈ Cin ≈ 0.6 pF for a gain of 2. With 600 fF across 10 MΩ the overshoot is at most
4.0 % and the output settles to 1 % in 2.7 to 9.8 µs, against 123 to 145 % and ringing at 85 to
102 kHz without it (datasheet, gain2 bench, extracted core). At other gains the pole is set by
Rf ∥ Rg in the same way, but only the gain of 2 was run.

## Model

model/lowba.va is a two-stage macromodel for system simulation, compiled by OpenVAF. Its parameters
are fitted for each corner by the model bench from block runs of the whole amplifier (core
extracted), written into a parameter file with a `.model lowba_fit lowba_va` card, and used through
model/lowba.spice, which keeps the amplifier's pins. `make model CORNER=C` leaves the parameter file and
the compiled model in build/model/C/. The model is continuous in time and carries its noise into
ngspice's .noise analysis.

| Part | Equation | Fitted from |
|---|---|---|
| input stage | i1 = Gm(VCM) · Vlin · tanh(vd / Vlin), one Vlin for each sign; Gm(VCM) = (gmn · exp(kn (VCM − Vmid)) + gmp · exp(−kp (VCM − Vmid))) / (1 + exp(−(VCM − Vroll) / Wroll)) | the gm bench's table over the Miller capacitance; the held first stage's current against differential input |
| each input's path | vd = Hp(s) · V(INP) − Hn(s) · V(INN) + Vos + en, each H(s) a share wslow through a pole fslow and the rest through a pole ffast | the held first stage's current against frequency, to 1 MHz, driven at INP and at INN in turn |
| first-stage node | Rout1 ∥ C1 to VO1q, clamped to its window VO1lo to VO1hi | the held first stage's current against V(O1) |
| Miller branch | Cc in series with Rz from O1 to OUT, and Cgd of the pull-down | the netlist's own Cc and Rz simulated at the corner; the second stage's admittances |
| pull-down | ispec · [F(Vp) − F(Vp − V(OUT))] · (1 + λn (V(OUT) − VDD/2)), F(x) = ln²(1 + exp(x / 2VT)), Vp = (V(O1) − V0) / n2, under its limit isink | the second stage's current against its input; λn from the stage's output conductance at mid-supply |
| pull-up | ipull · [1 − F(Vpinch − VSD) / F(Vpinch)] · (1 + λp (VSD − VDD/2)), VSD = VDD − V(OUT) | the pull-up alone against its output |
| pin capacitance | each pin to VDD and to VSS, and one capacitance across the pins | the held block with INP, INN and VDD driven in turn, at 10 kHz |
| input noise | en² = ew² (1 + (fc / f)^a), in series with INP | the noise bench's input-referred spectrum, 10 Hz to 100 kHz, less the fixture's two 10 kΩ |
| input pins | source junctions as diodes, Is · (exp(V / n VT) − 1), to SN = sn0 + sn1 · max(INP, INN) + sn2 · min(INP, INN) and from SP = sp0 + sp1 · INN + sp2 · INP | the gm bench's source levels and a differential run with one pin held at each rail |
| temperature | Is(T) = Is · (T / Tnom)^(3/n) · exp((T / Tnom − 1) · 1.11 eV / n kT); SN and SP drift linearly with T | the differential run at the corner and at the far end of 0 to 70 °C |
| supply paths | from VDD into O1, a conductance and a capacitance through a pole; into OUT, a conductance and a capacitance | the held block with AC on VDD and on the reference source in turn, solved apart so the reference path is not counted twice |
| reference, enable, wake-up | IREF as a diode at the bench's 100 nA with its line capacitance; the bias lines slew from their rails and lag by twake after EN and at power-up; O1 and IREF held low while disabled | the held block's enable transient and its ripple on the reference line |

Agreement with the transistors, from `make model-agreement` (the model bench at the five corners,
core extracted; tools/model_agreement.py writes runs/model_agreement.md). Each bench runs unchanged on
both, and each figure is held by a row of the sign-off at every corner. A cell reads transistors /
model (difference); where nine levels are compared the worst difference is given.

| Figure | Row | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| UGB at mid-supply, kHz | model_ugb | 360.2 / 350 (2.82 %) | 368 / 355.6 (3.38 %) | 345.8 / 337.5 (2.4 %) | 379.8 / 367.8 (3.16 %) | 289.8 / 278.8 (3.79 %) |
| UGB, worst of nine levels | model_ugb_levels | 2.95 % | 3.52 % | 2.62 % | 3.29 % | 4.22 % |
| Phase margin, worst of nine levels | model_pm_levels | 0.774 ° | 0.892 ° | 0.939 ° | 1.13 ° | 1.07 ° |
| Input capacitance, fF | model_cin | 598 / 598 (6.42e-05 %) | 641.3 / 641.3 (7.2e-05 %) | 554.3 / 554.5 (0.0208 %) | 581.2 / 581.5 (0.0597 %) | 631.9 / 631.8 (0.0184 %) |
| Noise at 1 kHz, nV/√Hz | model_en | 554.9 / 551.5 (0.0528 dB) | 512.4 / 509.2 (0.0557 dB) | 610.7 / 607.3 (0.0489 dB) | 508 / 504.9 (0.0532 dB) | 596.4 / 592.9 (0.0511 dB) |
| Supply rejection at 1 kHz, dB | model_psrr | 64.92 / 65.15 (0.229 dB) | 65.91 / 66.05 (0.147 dB) | 64.08 / 64.4 (0.317 dB) | 66.85 / 67.01 (0.159 dB) | 64.29 / 64.48 (0.19 dB) |
| Wake time after EN, µs | model_wake | 14.22 / 14.91 (4.86 %) | 15.96 / 16.04 (0.46 %) | 15.89 / 13.55 (14.7 %) | 15.26 / 15.31 (0.344 %) | 15.85 / 13.14 (17.1 %) |
| Pin current at 0.9 V differential, nA | model_iin | 9.21 / 8.086 (1.14 ×) | 25.79 / 23.92 (1.08 ×) | 18.56 / 15.16 (1.22 ×) | 75.12 / 68.31 (1.1 ×) | 27.16 / 24.59 (1.1 ×) |
| Input bias current at 70 °C, nA | model_ib70 | 1.538 / 1.518 (1.01 ×) | 2.267 / 3.322 (1.47 ×) | 1.058 / 1.666 (1.57 ×) | 1.457 / 1.771 (1.22 ×) | 2.725 / 3.714 (1.36 ×) |
| Gain of 2 with 1 MΩ, overshoot % | model_gain2 | 15.87 / 15.77 (0.104 points) | 13.63 / 13.73 (0.0953 points) | 17.98 / 17.63 (0.353 points) | 10.75 / 10.71 (0.0432 points) | 9.38 / 9.502 (0.122 points) |

The largest differences left are the wake time at the hot corners, where the transistors' first stage
swings the wrong way for about 3 µs while the mirror lines come up and a single bias lag cannot show
it, and the bias current at 70 °C, where the junctions fitted under differential input read up to
1.6 times the transistors' common-mode current. The model's supply rejection at 100 kHz is 1.8 dB
optimistic at ff and fs. Its noise is flat above 30 kHz, where the transistors' rises; its rms from
10 Hz to 100 kHz is within 1 % of the transistors' at every corner. The pin capacitance and the noise
are those at mid-supply. `make thd` compares the follower's distortion with the transistors at tt:
0.5 dB apart at mid-supply and 0.1 dB at the lowest of its nine levels (runs/thd.md). The model does
not cover mismatch or anything outside 1.1 to 1.3 V and 0 to 70 °C.

## Not characterised

Operation with resistive loads under 1 MΩ is not characterised, and a class-AB output for loads down
to 10 kΩ belongs to a later release. Common-mode rejection with mismatch, noise in the time domain
and supply rejection with the reference source on a quiet node are not characterised either.

## Deviations

- Both input pairs use low-threshold devices: the p pair is pfet_01v8_lvt, because pfet_01v8 cannot
  conduct at VCM = 0.05 V with its gate at VSS and 0.45 V of forward body bias, and the n pair is
  nfet_01v8_lvt, which lowers the n pair's source-junction forward bias by about 60 mV and the input bias
  current at 70 °C from 13.5 to 2.9 nA.
- The well junctions of lowba_wells are capacitors rather than the kit's diode cards, whose series
  resistance of about 1e-11 Ω latched the simulation; their dc currents are carried by the kit's
  vertical bipolars. These and the wire loads of the schematic blocks are ideal capacitors.
- The extracted core carries capacitance only, not wire resistance.
