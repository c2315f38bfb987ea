# Lowba

Lowba is a rail-to-rail-input operational amplifier IP on SKY130 for the analog front end of a
battery-powered microcontroller. It runs from 1.1 to 1.3 V over 0 to 70 °C and draws about 5 µW. Its
input stage is a pair of complementary body-driven differential pairs: the signal drives the
transistors' bodies while their gates are held at the rails, so both pairs conduct over the whole
input range, and the ratio of their tail currents keeps the summed transconductance flat. Body-driven
cascode current mirrors fold and sum the two pairs' currents, and a Miller-compensated common-source
stage drives the output. There is no clocked logic: the enable pin is a static CMOS input buffered by
transistors in the bias block, so there is no logic bench, flow or logic fault.

```
 IREF ─►┌────────────┐ VGN VGP VTN VTP VMN VMNC VMP VMPC IMP
 EN ───►│ lowba_bias │───────────────┬────────────────────── VSRC, ENB ──┐
        └────────────┘               ▼                                   ▼
 INP ──►┌──────────────────────────────────────────────┐  O1  ┌────────────────┐
 INN ──►│ lowba_core                                   │─────►│ lowba_stage2   │──► OUT
        │  n pair, nfet_01v8 in isolated p-wells       │◄─────│ nfet CS, pfet  │
        │  p pair, pfet_01v8_lvt in n-wells            │  Cc  │ source, Cc MIM │
        │  tails (lowba_tails, generated)              │      └────────────────┘
        │  body-driven cascode mirrors fold and sum    │
        └──────────────────────────────────────────────┘── SN SP BNR BNC BPR IMP ──► lowba_wells
```

## Results

Every figure below comes from the schematic (no block is drawn yet), from the run
`signoff run signoff/lowba.toml` at the five corners of the specification's limits (tt 1.2 V 27 °C;
ss 1.1 V 0 °C; ff 1.3 V 70 °C; sf 1.1 V 0 °C; fs 1.1 V 70 °C), each bench through its own deck in
benches/. The verdict of that run is SIGNOFF OPEN: every binding row with a bench is met, and the
model's row has no bench yet.

| Row | Limit | Worst over the corners | Where |
|---|---|---|---|
| Follower error, 1 kHz full-range sweep, typical | ≤ 30 mV | 5.8 mV | tt |
| Follower error, every corner | ≤ 30 mV | 7.0 mV | fs |
| Input Gm deviation from mid-supply | ≤ 25 % | 11.6 % | fs |
| Largest forward body bias of an input device | ≤ 450 mV | 419 mV | sf |
| Open-loop DC gain | ≥ 60 dB | 73.4 dB | fs |
| Unity-gain bandwidth | ≥ 100 kHz | 124 kHz | fs |
| Phase margin, three input levels | ≥ 50° | 61.5° | ff |
| Input bias current at 70 °C | ≤ 50 nA | 9.3 nA | fs |
| Untrimmed offset, \|mean\| + 3σ of 50 samples | ≤ 25 mV | 18.2 mV | tt |
| Supply power, reference included | ≤ 8 µW | 4.98 µW | tt |
| Settling after power-up and after enable | ≤ 200 µs | 33.5 µs | fs |
| Model unity-gain bandwidth against the transistors | ≤ 15 % | no model yet | |
| Input bias current at 70 °C (stretch) | ≤ 5 nA | 9.3 nA, missed | fs |
| Unity-gain bandwidth (stretch) | ≥ 250 kHz | 124 kHz, missed | fs |

The Gm rows are judged by the specification on the extracted core. Until the core is drawn they are
shown here on the schematic, and signoff/pending says so. Everything not yet met or not yet built is
in signoff/pending, which CI prints.

## Supply current by branch

From `make review` (the branches bench at tt, 1.2 V, 27 °C, schematic, follower at mid-supply), beside
the plan's figures. The n-pair tail flows through the top mirror's outputs.

| Branch | Plan, µA | Schematic, µA |
|---|---|---|
| IREF, fed from VDD by the bench | 0.10 | 0.101 |
| bias block: input mirror, unit diodes, replicas | 0.80 | 0.662 |
| p-pair tail | 0.90 | 0.828 |
| top mirror outputs: n-pair tail and two folding branches | 1.10 | 1.261 |
| top mirror reference branch (IMP) | 0.14 | 0.157 |
| second stage | 2.00 | 1.140 |
| total | 5.04 | 4.148 |

The tail split comes from tools/size_tails.py: 7 units of 0.1 µA in the n tail and 8 in the p tail
flatten the summed Gm best at tt (5.9 % predicted by its pair-only runs).

## Use

```
make typ      # follower error and the Gm-versus-common-mode table at typical
make test     # pytest: measurement code and the tail sizing
make sweep CORNER=ss VDD=1.1 TEMP=0   # every bench at one corner
make signoff  # the sign-off run
make review   # design-review runs: branch currents, mirror body biases, bias lines
```

`make tails` re-runs the tail sizing and rewrites circuits/lowba_tails.inc; `make tails-check` fails
if the committed include is not what the script writes. `make layout`, `extract`, `model`, `thd` and
`datasheet` are not built yet and exit with a one-line reason.

The project needs the `signoff` sign-off command on the machine, with ngspice and the sky130A kit
under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failing item stands in signoff/pending. `.ci/run` installs a Python environment with numpy, scipy,
pytest, klayout and matplotlib, runs `make test` and `make tails-check`, runs the sign-off and prints
the pending list.

## Design notes

The p pair is pfet_01v8_lvt, not the pfet_01v8 that the specification names. With its gate at VSS
and its body at 0.05 V, the source of a p-pair device may rise no more than 0.45 V above the input, so
the device must conduct at a source-gate voltage near 0.5 V. A single-device run (W/L = 10/2, tt,
27 °C, 0.5 V) gives 3 pA for pfet_01v8 and 0.66 µA for pfet_01v8_lvt. With the lvt pair, the largest
forward body bias over the range is 419 mV, at the slow-p corner (sf, 1.1 V, 0 °C). Other
current-source pfets are lvt where 1.1 V cold needs it.

The input pairs' gates sit at the rails (VGN at VDD, VGP at VSS through power-down switches), which
gives the least forward body bias at each end of the range; the worst is 419 mV at sf.

The well junctions of lowba_wells are capacitance estimates, and their dc currents are carried by the
vertical bipolars of the kit (npn_05v5 and pnp_05v5), whose base junctions are the same wells. The
kit's p-well and substrate diode cards carry a series resistance of about 1e-11 Ω, which left
ngspice's node currents uncertain by 15 µA and the amplifier latched (notes/failures.md). The
bipolars' base-emitter junctions repeat the MOS source junctions, so the input bias current reads
somewhat high.

Documents: docs/review.md holds the design-review findings and the runs that close them;
notes/failures.md the design failures met and their fixes.
