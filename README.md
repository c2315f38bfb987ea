# Lowba

Lowba is a rail-to-rail-input operational amplifier IP on SKY130 for the analog front end of a
battery-powered microcontroller. It runs from 1.1 to 1.3 V over 0 to 70 °C and draws 6.7 µW at 1.2 V and typical and at most 7.5 µW at any corner (sign-off run, core extracted). Its
input stage is a pair of complementary body-driven differential pairs: the signal drives the
transistors' bodies while their gates are held at the rails, so both pairs conduct over the whole
input range, and the ratio of their tail currents keeps the summed transconductance flat. Body-driven
cascode current mirrors fold and sum the two pairs' currents, and a Miller-compensated common-source
stage drives the output. Release 2, lowba_ab, replaces that stage with a class-AB output for loads
down to 10 kΩ (below). There is no clocked logic: the enable pin is a static CMOS input buffered by
transistors in the bias block, so there is no logic bench, flow or logic fault.

```
 IREF ─►┌────────────┐ VGN VGP VTN VTP VMN VMNC VMP VMPC IMP
 EN ───►│ lowba_bias │───────────────┬────────────────────── VSRC, ENB ──┐
        └────────────┘               ▼                                   ▼
 INP ──►┌──────────────────────────────────────────────┐  O1  ┌────────────────┐
 INN ──►│ lowba_core (drawn)                           │─────►│ lowba_stage2   │──► OUT
        │  n pair, nfet_01v8_lvt in isolated p-wells   │◄─────│ nfet CS, pfet  │
        │  p pair, pfet_01v8_lvt in n-wells            │  Cc  │ source, Cc MIM │
        │  tails (lowba_tails, generated)              │      └────────────────┘
        │  body-driven cascode mirrors fold and sum    │
        └──────────────────────────────────────────────┘── SN SP BNR BNC BPR IMP ──► lowba_wells
```

## Results

The reference manual, with pins, operating conditions, electrical characteristics and curves, is
[doc/datasheet.md](doc/datasheet.md).

The rows below come from `signoff run signoff/lowba.toml` at the five corners of the
specification's limits (tt 1.2 V 27 °C; ss 1.1 V 0 °C; ff 1.3 V 70 °C; sf 1.1 V 0 °C; fs 1.1 V 70 °C),
run from a plain shell after `make venv` on 2026-12-25 on this commit. In that run lowba_core is the netlist extracted
from its redrawn layout (capacitance only), and lowba_stage2, lowba_bias and lowba_wells are their
schematics; the model rows come from the model bench in the same run, which fits model/lowba.va to
block runs of that netlist at each corner. Its verdict is SIGNOFF PASS, as is that of
`signoff run signoff/lowba_core.toml` (DRC in Magic and in the kit's KLayout deck clean, LVS matching,
its Gm and input-capacitance rows, the area goal and the layout fault passing).

| Row | Limit | Worst over the corners | Where | From |
|---|---|---|---|---|
| Follower error, 1 kHz full-range sweep, typical | ≤ 30 mV | 2.34 mV | tt | extracted core |
| Follower error, every corner | ≤ 30 mV | 2.89 mV | fs | extracted core |
| Input Gm deviation from mid-supply | ≤ 25 % | 13.7 % | fs | extracted core |
| Largest forward body bias of an input device | ≤ 450 mV | 420 mV | sf | extracted core |
| Open-loop DC gain at mid-supply | ≥ 60 dB | 79.9 dB | fs | extracted core |
| Unity-gain bandwidth at mid-supply | ≥ 100 kHz | 289.8 kHz | fs | extracted core |
| Phase margin, nine input levels from 0.05 V to VDD − 0.05 V | ≥ 50° | 56.3° | ff | extracted core |
| Input bias current at 70 °C | ≤ 50 nA | 2.73 nA | fs | extracted core |
| Untrimmed offset, \|mean\| + 3σ of 50 samples | ≤ 25 mV | 16.0 mV | tt | extracted core |
| Supply power, reference included | ≤ 8 µW | 6.74 µW | tt | extracted core |
| Supply power at every corner (project's row) | ≤ 8 µW | 7.47 µW | ff | extracted core |
| Settling after power-up and after enable | ≤ 200 µs | 27.8 µs | tt | extracted core |
| Model unity-gain bandwidth against the transistors | ≤ 15 % | 3.79 % | fs | model and extracted core |
| Model unity-gain bandwidth at mid-supply (project's row) | ≥ 100 kHz | 278.8 kHz | fs | model |
| Model phase margin, nine levels (project's row) | ≥ 50° | 57.1° | ff | model |
| Model UGB against the transistors, worst of nine levels (project's row) | ≤ 15 % | 4.22 % | fs | model and extracted core |
| Model phase margin against the transistors, worst of nine levels (project's row) | ≤ 3° | 1.13° | sf | model and extracted core |
| Model input capacitance against the transistors (project's row) | ≤ 10 % | 0.04 % | sf | model and extracted core |
| Model noise at 1 kHz against the transistors (project's row) | ≤ 1.5 dB | 0.056 dB | ss | model and extracted core |
| Model supply rejection at 1 kHz against the transistors (project's row) | ≤ 3 dB | 0.32 dB | ff | model and extracted core |
| Model settling after EN against the transistors (project's row) | ≤ 25 % | 17.1 % | fs | model and extracted core |
| Model pin current at 0.9 V differential against the transistors (project's row) | ≤ 2 × | 1.22 × | ff | model and extracted core |
| Model bias current at 70 °C against the transistors (project's row) | ≤ 2 × | 1.57 × | ff | model and extracted core |
| Model gain-of-2 overshoot with 1 MΩ against the transistors (project's row) | ≤ 3 points | 0.35 points | ff | model and extracted core |
| Input capacitance, INP against INN (project's row, core configuration) | ≤ 5 % | 0.31 % | ff | extracted core |
| Input bias current at 70 °C (stretch) | ≤ 5 nA | 2.73 nA, met | fs | extracted core |
| Unity-gain bandwidth (stretch) | ≥ 250 kHz | 289.8 kHz, met | fs | extracted core |

The datasheet's characterisation benches give the figures below, from `make datasheet` on 2026-12-24
(`signoff sim signoff/lowba.toml BENCH --corner C` at the same five corners, core extracted as above).
Every figure at every corner is in runs/characterisation.md, which tools/characterise.py writes from
those runs. No row of the sign-off reads them.

| Figure | Typical (tt) | Worst over the corners | Where |
|---|---|---|---|
| Input-referred noise, 1 kHz | 555 nV/√Hz | 611 nV/√Hz | ff |
| Input-referred noise, 10 Hz to 100 kHz | 118 µV rms | 136 µV rms | ff |
| Supply rejection, 1 kHz | 64.9 dB | 64.1 dB | ff |
| Supply rejection, 100 kHz | 21.4 dB | 17.5 dB | fs |
| Common-mode rejection, dc, over the input range | 77.0 dB | 58.7 dB | fs |
| Common-mode rejection, 1 kHz, mid-supply | 76.4 dB | 71.9 dB | fs |
| Slew rate, rising | 0.216 V/µs | 0.209 V/µs | ss |
| Slew rate, falling | 0.433 V/µs | 0.347 V/µs | fs |
| Largest load capacitance for 45° of phase margin | 22.6 pF | 17.2 pF | ff |
| Largest Rf = Rg for 10 % overshoot at a gain of 2 | 734 kΩ | 620 kΩ | ff |

Each input pin carries 553 to 641 fF at mid-supply (the cin bench, both pins driven together, 10 kHz,
at the five corners of `signoff run signoff/lowba_core.toml`), INP and INN 1.4 to 1.7 fF apart.
That figure counts the vertical bipolars' base-emitter capacitance, which repeats the MOS source
junction, so it is a little high.

The model rows come from the model bench inside that sign-off run, which fits the model at each corner
and then runs the openloop, cin, gain2 (1 MΩ), noise, psrr, startup, overdrive and 70 °C ibias
benches on both the transistors and the model; `make model`, `make model-agreement` and `make thd` run
the same bench. Every agreement figure at every corner is in runs/model_agreement.md, written by
`make model-agreement`, and in the datasheet's Model section. Three planted faults are caught in
signoff/lowba.toml (the crossed p-pair bodies in the layout, the reference switch driven by EN, and
the Miller capacitor drawn 11 × 11 µm, caught on the model's phase margin) and one in
signoff/lowba_core.toml (the crossed bodies again, caught by LVS), and one in signoff/lowba_ab.toml
(the control pair's wells tapped to the rails, caught on the quiescent current with 10 kΩ at every
corner). signoff/pending holds no row of release 1. It lists release 2's row missed after three
attempts (the output's rise after disable at fs with 1 MΩ), its three missed crossings, and, under
keys of the project's own, the parts of the specification and its plan not built yet: release 2's
model, the drawn blocks and the macros.

The shortest bench of each block was also run once, outside CI, at the crossings of the ranges (slow
and cold, fast and hot at 1.1 V, sf hot and fs cold at 1.1 V, and ff and ss with the passives of the
other extreme), on the circuits above. Every row held in the 30 runs, the stretch row on bandwidth too;
the least phase margin there is 56.0° (ss transistors with low passives) and the least bandwidth
297 kHz (ff transistors with high passives). The record is runs/crossings.md, written by
`make crossings` on 2026-12-24.

### Output range

In the follower the output sits at the common mode, and the class-A output stage has little headroom
at either end. The openloop bench prints gain and bandwidth at nine levels under names no row reads.
The figures here come from `make datasheet` (`signoff sim signoff/lowba.toml openloop --corner C` at
the five corners) and from `make review` (the step bench at each corner), with the core extracted as
in the sign-off run. Interpolated between those levels, the DC gain holds 60 dB for outputs from
0.090 V to VDD − 0.112 V at every corner. At VDD − 0.05 V the unity-gain bandwidth falls to 142 to
216 kHz and the gain to 48.8 to 55.4 dB, because the stage-2 source then has 50 mV across it.

A 10 mV follower step (the step bench, at 0.1 V, 0.35 V, VDD/2, VDD − 0.35 V and VDD − 0.1 V) overshoots
by at most 14.8 % (ff) and settles to 1 % within 2.3 to 4.1 µs at every corner.

## Supply current by branch

From `make review` (the branches bench at tt, 1.2 V, 27 °C, every block from its schematic, follower at
mid-supply), beside the plan's figures. The n-pair tail flows through the top mirror's outputs.

| Branch | Plan, µA | Schematic, µA |
|---|---|---|
| IREF, fed from VDD by the bench | 0.10 | 0.101 |
| bias block: input mirror, unit diodes, replicas | 0.80 | 0.662 |
| p-pair tail | 0.90 | 0.828 |
| top mirror outputs: n-pair tail and two folding branches | 1.10 | 1.281 |
| top mirror reference branch (IMP) | 0.14 | 0.157 |
| second stage | 2.00 | 2.592 |
| total | 5.04 | 5.620 |

The tail split comes from tools/size_tails.py: 7 units of 0.1 µA in the n tail and 8 in the p tail
flatten the summed Gm best at tt (7.8 % predicted by its pair-only runs). The second stage carries more than
the plan's 2 µA, which moved its output pole for the bandwidth stretch row (notes/failures.md). Its
pull-up, 68/4 µm drawn as one device (34 unit widths), carries 2.59 µA, about three quarters of what
34 units of 2/4 µm would give: in a single-device run at tt (the unit diode at 0.1 µA, drain at
0.6 V) the kit's pfet_01v8_lvt gave 2.98 µA in one 80/4 device and 4.02 µA in 40 parallel 2/4 units
(notes/failures.md). Its width holds the supply under 8 µW at ff and 1.3 V, where the current is
5.75 µA, and the Miller branch's Rz of 0.35 × 160 µm places the zero on the output pole to keep the
phase margin at that current.

## Drawn core

![lowba_core layout](doc/lowba_core_layout.png)

The core is 44.4 × 109.3 µm (4,846 µm², the area figure of `signoff run signoff/lowba_core.toml`, whose
goal is at most 6,500 µm²), drawn by layout/lowba_core.py with klayout.db. Every group is centred on the
cell's vertical axis. From the bottom up:

| group | placement |
|---|---|
| deep n-well at VDD | bottom cascode halves ABBA (BNC p-well), bottom rail halves ABBA (BNR p-well), then the n pair in four p-wells (INP, INN, INN, INP); n+ ring closed on four sides, p+ ring at VSS outside it |
| n tails | one row on the substrate between the deep n-well and the p pair, end dummies, tapped by the p+ ring |
| p pair | four n-wells (INP, INN, INN, INP) inside their own p+ ring at VSS |
| p tails | one row in a VDD n-well, end dummies |
| top cascodes | XMTC1 and XMTC2 halves ABBA about XMTC0, IMP n-well |
| top rails | 3 × 3 array in the BPR n-well, XMT0 in the centre, XMT1 at the corners, XMT2 on the edges, a row of dummies above and below |

Each input well holds one half, one narrow dummy on its outer side and its tap strip, mirrored about the
axis, so INP's and INN's wells are equal in area, edge and neighbours. The long devices of the mirrors
and tails are drawn with horizontal gates, and halves right of the axis are mirrored. Dummies have their
device's length and the least width (0.42 µm), and each ties all four terminals to its own well's tap.
Every isolated p-well has its tap strip 0.4 µm from its devices, because Magic builds such a p-well from
the diffusions and taps and would otherwise leave the body a separate node. The 18 µm p-pair halves get a
second tap strip above them to keep every p diffusion within Magic's 15 µm latch-up distance.

Routing runs over the devices: a met2 stub rises from each contact to one met3 track per net over its
row, and met4 trunks near the axis join the rows, with INP and INN, and FP1 and FP2, placed symmetrically
and O1 between the VDD and VSS trunks. A trunk port is labelled on met4 at the cell's lower edge and a
port of one row on met3 at the nearer side. The picture is written by layout/picture.py (`make picture`).

The extracted netlist carries each well's capacitance by area alone, at about 0.12 fF/µm². lowba_wells
adds, per well, the kit's junction capacitance (pw2dn 0.389 fF/µm² and 0.374 fF/µm of edge, ps2nw
0.092 fF/µm² and 0.58 fF/µm) less what the extracted netlist carries between the well and its rail,
less the base-collector capacitance of the well's own vertical bipolars (12.6 fF a npn_05v5_W1p00L2p00,
12.1 fF a pnp_05v5_W3p40L3p40 and 4.9 fF a pnp_05v5_W0p68L0p68, from the bipolars bench at tt).
`make wells` prints each term and fails when a committed capacitor differs from them by more than
1 fF, or when a term goes negative and its capacitor is still there. The bipolars carry the
junctions' dc currents, which the extraction does not give.

## Release 2: lowba_ab, the class-AB amplifier

lowba_ab drives resistive loads down to 10 kΩ, where release 1's class-A output, which sources 3 µA,
cannot leave mid-supply. It has the same seven pins, the same drawn core, bias block and well model,
and a new output block, lowba_stage2ab. That block is a class-AB driver and an output pair, so the
amplifier has three stages with nested Miller compensation. O1 drives an nfet (XMDR) whose current a
pfet mirror returns into X, the pull-up's gate. Four nfet units sink a fixed 0.4 µA from Y, the
pull-down's gate. X and Y therefore each have a single device to their rail. Between them sits the
floating control pair (XMPAB, XMNAB), whose gates are the lines VABP and VABN from two stacks in
lowba_bias. The translinear loops XMPO + XMPAB = XMPD1 + XMPD2 and XMNO + XMNAB = XMND1 + XMND2 +
XRABN set the output pair's quiescent current, 1.300 µA at tt. The outer Miller capacitor (2.6 pF
with 110 kΩ) runs from OUT to O1, the inner one (0.88 pF) from OUT to Y, and 0.15 pF from X to Y
carries the inner loop to the pull-up's gate. In lowba the AB lines are off, because lowba_bias's
ABEN is strapped to VSS, and in lowba_ab ABEN is EN.

```
 IREF ─►┌────────────┐ VGN VGP VTN VTP VMN VMNC VMP VMPC IMP        VABP VABN VDRN VTP, ENB ENA
 EN ───►│ lowba_bias │─────────────────┬───────────────────────────────────┐
        └────────────┘ (ABEN = EN)     ▼                                   ▼
 INP ──►┌──────────────────────────────────────────┐  O1  ┌────────────────────────────────────┐
 INN ──►│ lowba_core (drawn), as in lowba          │─────►│ lowba_stage2ab                     │──► OUT
        └──────────────────────────────────────────┘      │  XMDR, pfet mirror ─► X ─► XMPO    │
              │ SN SP BNR BNC BPR IMP              ◄─────│  XMPAB ∥ XMNAB between X and Y     │
              ▼                                    Cm1   │  sink units ─► Y ─► XMNO; Cm2 to Y  │
        lowba_wells                                      └────────────────────────────────────┘
```

The loops hold the quiescent current within 0.84 to 1.28 times its tt value over the corners
because the devices that see unlike drain voltages are long. The output devices and each stack's
first diode are at L = 1 µm, and the control pair and each stack's second device at L = 2 µm. Those
four devices have their bodies on their own gate lines, so they are forward-biased by their VSG when
cold, where the supply window is tight, and not at all when hot. The n stack's 400 µm res_high_po
drops about 40 mV, which counts for more against kT/q cold than hot. The driver's mirror has 24 VTP
units in each device's source, which hold the driver to 2.4 µA when the output saturates. While
disabled, VABP is clamped to VDD before VABN is clamped to VSS, so the pull-up stays off, and O1 is
left to float.

The table gives the worst value over the five corners of every row of signoff/lowba_ab.toml, from
`signoff run signoff/lowba_ab.toml` on 2026-12-25 on this commit, with lowba_core extracted and
lowba_stage2ab, lowba_bias and lowba_wells from their schematics. The locked rows run with the
specification's load (10 pF ∥ 1 MΩ), the 10 kΩ rows with 10 kΩ ∥ 10 pF to mid-supply, and the
levels are the nine from 0.05 V to VDD − 0.05 V. The verdict is SIGNOFF OPEN. The output's rise after
disable with 1 MΩ is missed at fs, where the pull-up's leakage holds OUT 98 mV above mid-supply
(notes/failures.md), and the class-AB model is not built yet. Both stand in signoff/pending.

| Row | Limit | Worst | Where | Load |
|---|---|---|---|---|
| Follower error, 1 kHz full-range sweep, typical | ≤ 30 mV | 4.22 mV | tt | 1 MΩ |
| Follower error, 1 kHz full-range sweep | ≤ 30 mV | 4.98 mV | fs | 1 MΩ |
| Follower error, 1 kHz full-range sweep | ≤ 30 mV | 5.83 mV | fs | 10 kΩ |
| Input Gm deviation from mid-supply | ≤ 25 % | 13.7 % | fs | 1 MΩ |
| Largest forward body bias of an input device | ≤ 450 mV | 420 mV | sf | 1 MΩ |
| Open-loop DC gain at mid-supply | ≥ 60 dB | 98.0 dB | fs | 1 MΩ |
| Open-loop DC gain at mid-supply | ≥ 60 dB | 64.2 dB | fs | 10 kΩ |
| Unity-gain bandwidth at mid-supply | ≥ 100 kHz | 136.7 kHz | fs | 1 MΩ |
| Unity-gain bandwidth at mid-supply | ≥ 100 kHz | 104.8 kHz | fs | 10 kΩ |
| Phase margin, nine levels | ≥ 50° | 79.9° | ff | 1 MΩ |
| Phase margin, nine levels | ≥ 50° | 51.2° | tt | 10 kΩ |
| Gain margin, nine levels | ≥ 10 dB | 10.5 dB | sf | 1 MΩ |
| Gain margin, nine levels | ≥ 10 dB | 11.2 dB | tt | 10 kΩ |
| Closed-loop peaking of the follower, nine levels | ≤ 3 dB | 0.00 dB | any | 1 MΩ |
| Closed-loop peaking of the follower, nine levels | ≤ 3 dB | 1.72 dB | tt | 10 kΩ |
| Peak-to-peak 6 µs after a 1 mV kick, nine levels | ≤ 1 mV | 0.004 mV | fs | 1 MΩ |
| Peak-to-peak 6 µs after a 1 mV kick, nine levels | ≤ 1 mV | 0.120 mV | tt | 10 kΩ |
| Input bias current at 70 °C | ≤ 50 nA | 2.74 nA | fs | 1 MΩ |
| Untrimmed offset, \|mean\| + 3σ of 50 samples | ≤ 25 mV | 15.8 mV | tt | 1 MΩ |
| Supply power, reference included | ≤ 8 µW | 6.51 µW | tt | 1 MΩ |
| Supply power at every corner | ≤ 8 µW | 7.53 µW | ff | 1 MΩ |
| Supply power at every corner | ≤ 8 µW | 7.59 µW | ff | 10 kΩ |
| Supply power at mean + 3σ of 50 samples, tt | ≤ 8 µW | 7.46 µW | tt | 1 MΩ |
| Settling after power-up and after enable | ≤ 200 µs | 35.3 µs | ss | 1 MΩ |
| Output pair's quiescent current | 0.975 to 1.950 µA | 1.094 to 1.667 µA | sf, fs | 1 MΩ |
| Output pair's quiescent current | 0.975 to 1.950 µA | 1.096 to 1.652 µA | sf, fs | 10 kΩ |
| VABP above VSS | ≥ 100 mV | 210 mV | sf | either |
| VDD − VABN | ≥ 100 mV | 367 mV | ss | either |
| Output pair sourcing, 50 mV across the pull-up | ≥ 50 µA | 90.6 µA | sf | window bench |
| Output pair sinking, 50 mV across the pull-down | ≥ 50 µA | 115.0 µA | fs | window bench |
| Lowest output into 10 kΩ, above VSS | ≤ 50 mV | 22.3 mV | fs | window bench |
| Highest output into 10 kΩ, below VDD | ≤ 50 mV | 28.1 mV | sf | window bench |
| OUT's rise beyond its span in the 50 µs after disable | ≤ 30 mV | 98.3 mV, missed | fs | 1 MΩ |
| OUT's rise beyond its span in the 50 µs after disable | ≤ 30 mV | 1.10 mV | fs | 10 kΩ |
| Mean supply current in the 50 µs after disable | ≤ 2 µA | 0.36 µA | fs | either |
| Supply current, output saturated low | ≤ 12 µA | 5.99 µA | ff | either |
| Supply current less what OUT sources, output saturated high | ≤ 12 µA | 3.42 µA | ff | either |
| Unity-gain bandwidth (stretch) | ≥ 250 kHz | 136.7 kHz, missed | fs | 1 MΩ |

The quiescent-current limits are 0.75 and 1.5 times its tt value with the default load, 1.300 µA.
The window bench (`signoff sim signoff/lowba_ab.toml ab_window --corner C`) drives O1 of the driver
and output pair from a source, with the bias block, into 10 kΩ to mid-supply and with the output held
50 mV from either rail. Over the offset bench's 50 fixed seeds at tt (`make mismatch VARIANT=ab`) the
supply current is 5.477 µA on average, with σ 0.247 µA, least 4.977 µA and largest 6.101 µA.
Disabled, lowba_ab draws 0.83 nA at tt, 89 nA at ff and 306 nA at fs, against 0.14 and 7.9 nA for
lowba at tt and ff (the startup bench's ioff_na, `signoff sim CONFIG startup --corner C` on each
configuration). Hot, nearly all of it is the subthreshold current of XMPO into the load and of XMPAB
from X to Y, both lvt pfets with their gates at VDD. Release 1, lowba, prints the same gain-margin,
peaking and ring figures with its own load under names that no row reads (`make review`); they are
in doc/design_review.rst. `make typ VARIANT=ab` and `make sweep VARIANT=ab CORNER=ss VDD=1.1 TEMP=0`
run lowba_ab as `make typ` and `make sweep` run lowba. `make crossings VARIANT=ab` runs its shortest
benches at eight crossings of the ranges into runs/crossings_ab.md (2026-12-25, this commit). Every
row holds there but three: with 10 kΩ at VDD − 0.05 V the phase margin is 47.1° (ff, 1.1 V, 70 °C) and
46.4° (sf, 1.3 V, 70 °C, low passives), and with 1 MΩ the gain margin is 8.3 dB (ss, 1.1 V, 0 °C, low
passives). They are listed in doc/design_review.rst and not yet mended.

## Use

```
make typ      # follower error and the Gm-versus-common-mode table at typical
make test     # pytest: measurement code, the model fit, the tail sizing, the crossings and characterisation records, the plots
make sweep CORNER=ss VDD=1.1 TEMP=0   # every bench at one corner
make typ VARIANT=ab   # the same for lowba_ab (sweep too); model, thd and model-agreement refuse it
make layout   # draw the core, then DRC and LVS
make extract  # extract the core, then follower, gm and openloop at tt on it
make signoff  # the sign-off runs of the core and of the whole amplifier
make review   # design-review runs: branch currents, mirror body biases, bias lines, follower steps, peaking and ring
make crossings  # each block's shortest bench at the crossings, written to runs/crossings.md
make crossings VARIANT=ab  # lowba_ab's shortest benches at its crossings, written to runs/crossings_ab.md
make mismatch VARIANT=ab   # supply current and power of lowba_ab over the offset bench's 50 seeds at tt
make model CORNER=ss  # fit the Verilog-A model at a corner (tt by default) and compile it
make model-agreement  # the model bench at every corner, written to runs/model_agreement.md
make thd      # distortion against common mode on the model, written to runs/thd.csv and runs/thd.md
make datasheet  # the datasheet's runs, plots and runs/characterisation.md (runs make thd first)
```

Each of these builds what it needs on a fresh machine: a Python environment in build/venv (numpy,
scipy, pytest, klayout, matplotlib) and the core's GDS in build/layout. `make tails` re-runs the tail
sizing and rewrites circuits/lowba_tails.inc; `make tails-check` fails if the committed include is not
what the script writes. `make wells` checks the well capacitors of lowba_wells against the drawn core,
and `make picture` rewrites the layout picture. `make model` leaves the parameter file and the compiled model in build/model/CORNER/.

The project needs the `signoff` sign-off command on the machine, with ngspice, OpenVAF, Magic, netgen
and the sky130A kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that
every failing item stands in signoff/pending. `.ci/run` installs what it uses, runs `make test` and
`make tails-check`, draws the core, runs `make wells`, runs `signoff run` on each configuration in
signoff/ and prints the pending list. The benches call the project's Python as build/venv/bin/python,
so after `make venv` a plain `signoff run signoff/lowba.toml` gives the same verdict as `make signoff`.
Before it, each bench fails with "build/venv/bin/python: No such file or directory".

## Design notes

Both input pairs are low-threshold devices. The p pair is pfet_01v8_lvt, not the pfet_01v8 that the
specification names. With its gate at VSS
and its body at 0.05 V, the source of a p-pair device may rise no more than 0.45 V above the input, so
the device must conduct at a source-gate voltage near 0.5 V. A single-device schematic run (W/L = 10/2, tt,
27 °C, 0.5 V) gives 3 pA for pfet_01v8 and 0.66 µA for pfet_01v8_lvt. With the lvt pair, the largest
forward body bias over the range is 420 mV, at the slow-p corner (sf, 1.1 V, 0 °C). Other
current-source pfets are lvt where 1.1 V cold needs it. The n pair is nfet_01v8_lvt rather than
nfet_01v8. The input bias current at 70 °C is the n pair's own source junctions, forward-biased by
320 mV at fs with nfet_01v8; the lower threshold lets the source sit about 60 mV higher, which took
the worst input bias current from 13.5 to 2.86 nA (the stretch row) at the cost of offset (14.9 to
17.1 mV) and Gm flatness (10.8 to 13.3 % at sf), both on the first drawing of the core.

The input pairs' gates sit at the rails (VGN at VDD, VGP at VSS through power-down switches), which
gives the least forward body bias at each end of the range.

The well junctions of lowba_wells are capacitors, not the kit's diode cards, and their dc currents are
carried by the vertical bipolars of the kit (npn_05v5 and pnp_05v5), whose base junctions are the same
wells. The kit's p-well and substrate diode cards carry a series resistance of about 1e-11 Ω, which
left ngspice's node currents uncertain by 15 µA and the amplifier latched (notes/failures.md).

Documents: doc/datasheet.md is the reference manual; doc/design_review.rst holds the design-review
findings and the runs that close them; notes/failures.md the design failures met and their fixes.
