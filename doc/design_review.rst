Design review findings
======================

Each finding of the design reviews is listed with its failing case, its severity, the fix (or the
reason for none) and the test or run that covers it, with that run's result and status. The plan
was reviewed before any circuit was drawn (DR1 to DR11, L1 to L6), the first cut of the whole
circuit as it landed (R1 to R8), the plan for the drawn core and the model (D1 to D5), and
release 1 as signed off (C1 to C5, R9, P1 for the power at every corner, and the model's gaps M1 to
M5), the plan of release 2, the class-AB amplifier (A1 to A5), and release 2's first cut
(B1 to B6).

Unless a row says otherwise, a result comes from ``signoff run signoff/lowba.toml`` or
``signoff sim signoff/lowba.toml BENCH --corner C`` on the circuits of the commit that carries this
table. In those runs lowba_core is the netlist extracted from its layout (capacitance only) and
lowba_stage2, lowba_bias and lowba_wells are schematics. Rows marked "schematic" ran every block
from its schematic (``--schematic``).

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 20 20 23 8

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Result
     - Status
   * - DR1
     - The p pair in pfet_01v8 cannot conduct at VCM = 0.05 V with its gate at VSS; its source
       junction clamps.
     - serious
     - p pair in pfet_01v8_lvt, four 18/3 halves (108 µm² a side)
     - gm bench at sf and ss (1.1 V, 0 °C): vbs_fwd, SP and Gm at VCM = 0.05 V
     - sf: vbs_fwd 420 mV, SP 470 mV at 0.05 V, Gm 1.133 × mid-supply. ss: 382 mV, 432 mV,
       1.116 × (``make datasheet``)
     - closed
   * - DR2
     - The kit's sf and fs sections are p-slow and n-slow, the reverse of the usual reading.
     - serious
     - corners as locked (sf cold, fs hot, both at 1.1 V); the crossings add the other pairings
     - every row at the five locked corners; ``make crossings`` (record in runs/crossings.md)
     - worst vbs_fwd at sf (420 mV), least UGB at fs (289.8 kHz). Crossings: see runs/crossings.md
     - closed
   * - DR3
     - The reference fixture delivered 135 to 140 nA, not 100 nA.
     - serious
     - 100 nA from VDD with 1 GΩ and 1 pF; each bench prints the pin current
     - power bench, iref_na at the five corners
     - 100.52 to 100.80 nA
     - closed
   * - DR4
     - The supply-current table missed branches and did not add up.
     - serious
     - every branch by name, replicas at 1:4 or less
     - branches bench at tt (``make review``, schematic)
     - 5.62 µA in all; the README's branch table. Power at every corner 6.07 to 7.47 µW
       (power_all row)
     - closed
   * - DR5
     - The EKV Gm budget overstated Gm, so the UGB row failed with Cc = 5 pF.
     - serious
     - Cc in MIM, now 22.5 × 22.5 µm with the second stage at 2.6 µA (the bandwidth stretch, then
       the power row at ff)
     - openloop at fs (least UGB) and ff (least Cc)
     - fs: 289.8 kHz at mid-supply. ff: 345.8 kHz, least PM 56.3° over nine levels
     - closed
   * - DR6
     - The bottom mirror's body-driven diode node adds a pole-zero pair that eats phase margin.
     - serious
     - Rz (high_po, now 0.35 × 160 µm) in series with Cc; stage-2 source raised to 20 units (R3),
       then 40 (the bandwidth stretch), then cut to 2.6 µA with the longer Rz (the power row)
     - openloop pm_deg at nine levels at ff; step bench (10 mV at five levels) at every corner
       (``make review``)
     - ff: 56.3° worst, at VCM = 1.1 V. Step: overshoot at most 14.8 % (ff), 1 % settling within
       2.3 to 4.1 µs
     - closed
   * - DR7
     - One gate line for a mirror's rail and cascode starves the cascode.
     - serious
     - separate VMN/VMNC and VMP/VMPC lines, each from a replica
     - mirrors bench at the five corners; offset bench at tt without mismatch
     - largest mirror body bias 175 mV (sf, top reference cascode); systematic offset 1.06 mV
     - closed
   * - DR8
     - A pfet common-source second stage puts O1 under the first stage's window.
     - serious
     - nfet common-source device with an lvt pfet source
     - openloop at ss prints vo1_mv at nine levels; mirrors bench prints O1 with its window
     - ss: O1 525 to 576 mV; at mid-supply 559 mV against a floor of 92 mV and a ceiling of 970 mV
     - closed
   * - DR9
     - The start-up row could not fail.
     - serious
     - inputs at 0.25 V and VDD − 0.25 V, IREF 20 µs late, settling as the last exit from ±30 mV
     - fault entry tests/faults/bias_reference_switch_on_en.patch against spec:startup
     - fault caught (faults check); product 26.6 to 27.7 µs over the corners
     - closed
   * - DR10
     - SN and SP were inner nets, so the wells cell and the probe could not reach them.
     - serious
     - SN, SP and the mirror body nets are core ports, labelled on metal at the cell's edge
     - gm bench on the extracted core; LVS of the drawn core
     - vbs_fwd from the port voltages, 222 to 420 mV; LVS matches
     - closed
   * - DR11
     - The model bench fitted a core without its real bias.
     - serious
     - the model bench lists all four cells and takes the transistor UGB from the whole amplifier
       by the openloop method; the fit's block runs are the whole amplifier with O1 split
     - model_ugb at every corner (model bench)
     - 0.04 to 0.97 %; transistor UGB 289.8 to 379.8 kHz, model 292.3 to 379.9 kHz
     - closed
   * - L1
     - lowba_wells repeats the source junction, so input bias reads pessimistic.
     - lesser
     - well capacitance is no longer repeated (D4); with every bipolar of lowba_wells removed the
       worst input bias current moved by 0.05 nA, so the repeat is negligible
     - ibias at 70 °C
     - 1.08 to 2.86 nA
     - closed
   * - L2
     - With EN low the IREF pin must stay a sink.
     - lesser
     - an nfet switch from IREF to VSS, on when disabled
     - bias_block bench at the five corners
     - pin at 0.69 to 1.09 mV, 101.1 to 101.3 nA, when disabled
     - closed
   * - L3
     - CI on two cores may take 30 to 40 minutes.
     - lesser
     - no fault aims at the 50-sample offset row; each fault reruns a short row
     - ``bash .ci/run`` on a clean clone with HOME empty, on 8 cores
     - 4 min 4 s in all in one run on 2026-12-24 and 2 min 26 s in a later one (commit e9c98ab),
       against 77 s before the model bench; 3 min 49 s on the redrawn core with ``make wells``
       (commit bc28437), 4 min 52 s on commit 26c1fc9 and 4 min 30 s on commit fbce7c6, with the
       characterisation benches' tests, and 9 min 16 s on commit a630508, where the model bench runs
       eight benches on both the transistors and the model at each corner, 15 min 34 s on
       commit 6a30254 with signoff/lowba_ab.toml, and 12 min 45 s on commit 76425c1 with release
       2's ring, peaking, saturation and window rows and its fault; exit 0 each time
     - closed on 8 cores; not timed on 2
   * - L4
     - Sidewall junctions count as much as area; 27 to 70 °C is a factor of about 27.
     - lesser
     - every MOS has as, ad, ps and pd, from the drawn diffusions on the extracted core
     - ibias at 70 °C
     - 1.08 to 2.86 nA
     - closed
   * - L5
     - Common-centroid with a well per device needs each input device split across two wells.
     - lesser
     - each input device is two halves, ABBA in one row, each half in its own well
     - LVS of the drawn core; offset row (50 samples)
     - LVS matches; offset |mean| + 3σ 16.0 mV
     - closed
   * - L6
     - At the far end of the range each pair has little drain-source voltage.
     - lesser
     - folding nodes within 0.15 V of their rails
     - gm row at the five corners
     - worst 13.7 % (fs)
     - closed

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 20 20 23 8

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Result
     - Status
   * - R1
     - ``make test`` on a fresh clone stops with "No module named pytest".
     - serious
     - the Makefile builds build/venv once (numpy, scipy, pytest, klayout, matplotlib) and every
       Python step uses it; .ci/run calls the same rule
     - ``make test`` and ``make typ`` in a fresh clone, and ``bash .ci/run`` there with HOME empty
     - both ran from a fresh clone
     - closed
   * - R2
     - The review table was not where the specification puts it, and had no severity.
     - lesser
     - this table, in doc/, the one documents folder
     - none needed
     - not applicable
     - closed
   * - R3
     - The phase margin is least between the three levels that the bench read.
     - serious
     - openloop prints pm_deg at nine levels. The nine levels then showed 48.7° at ff,
       VCM = 1.1 V, so the stage-2 source was raised from 1.5 to 2 µA (notes/failures.md)
     - openloop at the five corners
     - least PM 56.3° (ff), 62.7° (tt), 68.8° (ss), 70.0° (sf), 67.8° (fs)
     - closed
   * - R4
     - UGB and gain fall at the ends of the range, where the class-A output has 50 mV of headroom.
     - lesser
     - no row changes; UGB and gain are printed at every level under names no row reads, and the
       README states the output range for 60 dB. The class-AB release is the design fix
     - openloop at the five corners
     - gain ≥ 60 dB from 0.090 V to VDD − 0.112 V at every corner (nine levels, interpolated in
       dB); at VDD − 0.05 V the UGB falls to 142 to 216 kHz and the gain to 48.8 to 55.4 dB
     - closed, limitation stated
   * - R5
     - The follower step of DR6 had not been run.
     - lesser
     - step bench, 10 mV at 0.1 V, 0.35 V, VDD/2, VDD − 0.35 V and VDD − 0.1 V
     - ``signoff sim signoff/lowba.toml step`` at every corner (``make review``)
     - overshoot 4.2 to 8.9 % (tt), 7.1 to 14.8 % (ff), 1.8 to 5.0 % (fs); 1 % settling within
       4.1 µs
     - closed
   * - R6
     - Device comments were sentences.
     - lesser
     - a short phrase each; a sentence only for a hazard
     - none (style is not checked)
     - not applicable
     - closed
   * - R7
     - The well-junction capacitors are ideal elements.
     - lesser
     - accepted deviation: the kit's pw2dn card has a series resistance near 1e-11 Ω that breaks
       ngspice's current balance; the bipolars are kit devices
     - follower bench at tt with the diode cards, on the first cut with every block from its
       schematic (notes/failures.md); not rerun on this commit
     - 521 mV of error with the cards, so the capacitors stand in
     - accepted, stated in the README
   * - R8
     - A large differential input forward-biases the input junctions.
     - serious
     - the datasheet gives the pin current against differential input and the largest input with
       its series resistance. The forward-biased junctions can carry no more than the pairs' own
       tail currents, so the dc pin current stays in nanoamperes. The failing case's 41 µA is the
       charge of the input wells during the step's edge: a one-off follower step through 10 kΩ,
       outside the benches and before the n pair became lvt, peaked at 45 µA during its 10 ns edge
       and drew 2 to 3 nA while the output slewed
     - overdrive bench, 0 Ω and 10 kΩ sources, 27 °C and 70 °C, tt (``make datasheet``)
     - at most 35 nA (27 °C) and 87 nA (70 °C) over 0 to VDD, the same from either source; the
       stated limit of 1 µA is never reached, so the full supply is allowed with no series
       resistor
     - closed, in the datasheet

Review of the drawn-core and model plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 20 20 23 8

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Result
     - Status
   * - D1
     - Once the core is drawn, a patch to its schematic no longer reaches the simulation.
     - serious
     - the crossed p-pair bodies are the layout fault, a patch to layout/lowba_core.py that swaps
       the p input row's well taps
     - fault entries against lvs (signoff/lowba_core.toml) and spec:follower_typ
       (signoff/lowba.toml)
     - both caught
     - closed
   * - D2
     - The agreement row cannot catch a slip that moves the transistors and the model together.
     - serious
     - rows of the project's own on the model's UGB and phase margin; the Cc fault aims at the
       margin row
     - model bench; fault entry tests/faults/miller_cap_11um.patch against spec:model_pm
     - fault caught: model PM 5.4° at ff, and under 50° at every corner and level (faults
       check)
     - closed
   * - D3
     - A dummy tied to a rail inside an input's well forward-biases that well.
     - serious
     - every dummy ties gate, source, drain and body to the net of its own well
     - extracted netlist of the core: every shorted device's four terminals
     - 24 dummies in the redrawn core, each on its own well's net (VSS, VDD, INP, INN, BNR, BNC, IMP,
       BPR)
     - closed
   * - D4
     - After extraction the well capacitance was missed, not double-counted; n-wells had p-well
       constants.
     - serious
     - lowba_wells keeps, per well, the card's area and edge capacitance less what the extracted
       netlist carries on that net; ps2nw constants for n-wells; each isolated p-well tapped
       within 0.4 µm of its devices
     - ``make wells`` (areas and edges) and the extracted netlist; LVS
     - per-well values in lowba_wells, for example BNR on the redrawn core 190 fF by the card,
       52 fF extracted, 63 fF in its bipolars (C3), 75 fF added; LVS matches
     - closed
   * - D5
     - ``make extract`` did not check DRC, and simulating targets failed before ``make layout``.
     - lesser
     - ``make layout`` ends with ``signoff run signoff/lowba_core.toml --only drc,lvs``; every
       simulating target depends on the GDS as a file target
     - ``make typ`` in a fresh clone
     - builds the GDS, then runs
     - closed

Review of release 1
-------------------

Results in this section come from the runs of 2026-12-24 on the redrawn core:
``signoff run signoff/lowba_core.toml`` and ``signoff run signoff/lowba.toml`` (the latter from a
plain shell after ``make venv``), both SIGNOFF PASS. "Before" figures are release 1's sign-off run
and the cin bench on the first drawing of the core.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 20 20 23 8

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Result
     - Status
   * - C1
     - Both end dummies sat in INP's wells, so INP's wells were larger than INN's (p-wells 201
       against 115 µm², n-wells 417 against 233 µm²) and the pins' capacitances differed.
     - serious
     - four identical wells a pair (INP, INN, INN, INP), each with its half, a narrow dummy on the
       same side and its tap, mirrored about the axis
     - cin bench on the extracted core at the five corners; the project's cin_match row (≤ 5 %) in
       signoff/lowba_core.toml; ``make wells``
     - before: 672.9 against 613.3 fF at tt, 8.7 to 10.0 %. After: 596.3 against 598.0 fF at tt,
       0.26 to 0.31 %; wells 193.9 µm² and 424.0 µm² on either input
     - closed
   * - C2
     - The summing mirrors were side by side (XMB1/XMB2 centroids 11.65 µm apart), not
       common-centroid.
     - serious
     - XMB1/XMB2 and XMBC1/XMBC2 split into halves ABBA with mirrored orientation under the n pair;
       the top rail units in a 3 × 3 array about XMT0; XMTC1/XMTC2 halves ABBA about XMTC0. The
       5 µm halves fall in another model bin of the kit, which widened the Gm curve at fs (11.7 to
       13.7 %) and needed a roll-off term in the model's Gm law (notes/failures.md)
     - LVS; offset row (50 samples); gm_flat, pm and model rows at the five corners
     - LVS matches uniquely, 35 devices a side as netgen counts them (CI run of 5df9b46). Offset 17.1 → 16.0 mV; Gm deviation 13.3 % (sf) → 13.7 % (fs);
       least phase margin 56.1° → 56.3° (ff, with the second stage's new Rz); model rows met
     - closed
   * - C3
     - lowba_wells counted the bipolars' base-collector capacitance a second time in its well
       capacitors.
     - serious
     - each well capacitor is the card less the extracted part less the base-collector capacitance
       of its own bipolars at their bias (12.6, 12.1 and 4.9 fF from the bipolars bench at tt);
       ``make wells`` prints each term and fails on a negative or stale value; the base-emitter
       repeat stays and is stated beside the input capacitance
     - ``make wells`` (also in .ci/run); cin bench
     - every term positive (16.8 to 75.4 fF); the committed values match within 1 fF. Input pins
       553 to 641 fF over the corners, stated as a little high
     - closed
   * - C4
     - The substrate under the forward-biased p pair was untapped, and the deep n-well's ring was
       tapped on one edge.
     - serious
     - a VSS p+ ring round the deep n-well's ring and round the p-pair wells; the n+ ring closed on
       four sides
     - DRC in Magic and the kit's KLayout deck; LVS
     - clean; matches
     - closed
   * - C5
     - A tenth of the core was gate: 13,155 µm² for 1,192 µm² of gate.
     - lesser
     - 3 × 3 rail array, narrow dummies, routing over the devices in met2 to met4
     - the project's area goal (≤ 6,500 µm²) in signoff/lowba_core.toml
     - 4,846 µm² (44.4 × 109.3 µm)
     - closed
   * - R9
     - ``signoff run signoff/lowba.toml`` from a plain shell failed: the model bench ran the
       system's python3, which has no scipy.
     - lesser
     - every bench, the model bench and the layout fault's build call build/venv/bin/python
     - ``signoff run signoff/lowba.toml`` with PATH holding only the system's folders, after
       ``make venv``; the same before ``make venv``
     - SIGNOFF PASS, 15 of 15 rows and 3 of 3 faults; before ``make venv`` a bench fails with
       "build/venv/bin/python: No such file or directory"
     - closed
   * - P1
     - The supply power read 8.05 µW at ff and 1.3 V; the specification holds 8 µW at tt only.
     - lesser
     - XMS2 narrowed to 68/4 µm and Rz lengthened to 0.35 × 160 µm; the project's power_all row
       holds 8 µW at every corner
     - power_all row at the five corners
     - 6.07 to 7.47 µW (ff); both stretch rows still met
     - closed
   * - M1
     - The model's inputs have no capacitance: a gain-of-2 stage with 1 MΩ feedback resistors
       overshoots 15 % on the transistors and under 1 % on the model, and with 10 MΩ rings near
       94 kHz where the model settles.
     - serious
     - each pin's capacitance to VDD and to VSS and one across the pins, fitted from the held block
       with INP, INN and VDD driven in turn; the datasheet also gives the transistors' largest
       feedback resistance and the feedback capacitor that restores a larger one
     - model_cin and model_gain2 rows at the five corners (the cin bench and the gain2 bench's
       1 MΩ run on both); ``make model-agreement``
     - pin capacitance within 0.06 %; overshoot 9.4 to 18.0 % on the transistors, the model within
       0.35 points (ff)
     - closed
   * - M2
     - The model makes no noise; the transistors make 540 to 660 nV/√Hz at 1 kHz.
     - serious
     - input-referred white and flicker noise in series with INP, fitted per corner to the noise
       bench's spectrum from 10 Hz to 100 kHz less the fixture's two 10 kΩ
     - model_en row at the five corners (the noise bench on both); ``make model-agreement``
     - within 0.056 dB at 1 kHz; 10 Hz to 100 kHz rms within 1 %. Above 30 kHz the transistors'
       noise rises and the model's stays flat
     - closed
   * - M3
     - The model's supply rejection is 28 dB optimistic at 1 kHz (−56 to −58 dB on the
       transistors against −84 to −86 dB).
     - serious
     - paths from VDD into O1 (a conductance and a capacitance through a pole) and into OUT,
       fitted from the held block with AC on VDD and on the reference source in turn, solved apart
       so that the reference path is not counted twice; the pull-down follows O1 alone
     - model_psrr row at the five corners (the psrr bench on both); ``make model-agreement``
     - transistors 64.1 to 66.9 dB at 1 kHz, the model within 0.32 dB; 100 Hz and 10 kHz within
       0.25 dB, 100 kHz up to 1.9 dB optimistic (ff, fs). The review's −56 to −58 dB came from a
       deck the project does not hold
     - closed
   * - M4
     - The model wakes 4 to 17 times too fast after EN.
     - serious
     - the reference line's capacitance and the bias lines' slew and lag after EN and at power-up,
       with O1 and IREF held low while disabled, fitted to the held block's enable transient and
       its ripple on the reference line
     - model_wake row at the five corners (the startup bench on both); ``make model-agreement``
     - after EN 14.2 to 15.9 µs on the transistors, the model within 17.1 % (fs, 2.7 µs early,
       where the transistors' first stage swings the wrong way while the mirror lines come up);
       power-up within 7.5 %
     - closed
   * - M5
     - The model's pin current ignores a differential input, its junction law reaches a bound
       unflagged, and it has no temperature law. Also UGB 16 % off at VDD − 0.05 V, and
       distortion at low common mode 5 dB optimistic.
     - serious
     - SN following both inputs and SP following INN, fitted with the junctions to a run with one
       pin held at each rail; the diodes' Is(T) law and the sources' drift with temperature; a fit
       that ends on a bound fails with its name. Each input's own lag to O1, and each output device's
       reverse current and length modulation, so the ends of the range leave saturation as the
       transistors do
     - model_iin, model_ib70, model_ugb_levels and model_pm_levels rows at the five corners (the
       overdrive, ibias at 70 °C and openloop benches on both); ``make model-agreement``; ``make thd``
     - pin current at 0.9 V within 1.22 ×; bias current at 70 °C from a fit at the corner within
       1.57 × (ff); UGB within 4.2 % and phase margin within 1.1° at every level; distortion at tt
       0.5 dB apart at mid-supply and 0.1 dB at the lowest level
     - closed

Review of the release-2 plan
----------------------------

The class-AB plan as first written had two stages, with the floating control pair in the core's
cascoded output branch. The plan now has three stages (the core, a class-AB driver, the output pair)
with nested Miller compensation, built as lowba_ab with its own block lowba_stage2ab. Results in this
section come from ``signoff run signoff/lowba_ab.toml`` and from ``signoff sim
signoff/lowba_ab.toml ab_window --corner C`` on the commit that carries this table, with the core
extracted and every other block a schematic. The window bench drives O1 of lowba_stage2ab from a
source, with lowba_bias, into 10 kΩ to mid-supply and with its output held 50 mV from either rail.

The AB gate lines in lowba_bias load the release-1 lines VTN and VTP with three more unit gates, off
in lowba because its ABEN is strapped to VSS. At tt on lowba the printed figures of follower, gm,
openloop, power, startup, cin and the model bench agree to four or more digits before and after,
except the settling after EN (27.81 to 27.75 µs), the supply rejection at 100 kHz (21.27 to 21.41 dB)
and the model's wake error (2.38 to 4.86 %, limit 25 %). At ff the transistors' wake after EN moved
from 14.62 to 15.89 µs and the model's error from 7.4 to 14.7 % (``make model-agreement``). Every
row of signoff/lowba.toml is still met (SIGNOFF PASS).

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 20 20 23 8

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Result
     - Status
   * - A1
     - No pull-up fits the window of the core's cascoded output: at ff, 70 °C its quiescent VSG is
       0.16 V, while at sf, 0 °C, 1.1 V a gate at 0.4 V passes 10.7 µA of the 50 µA needed.
     - serious
     - a driver stage whose X (pull-up gate) and Y (pull-down gate) have single-device loads
       (XMDP2 to VDD, four sink units to VSS); XMPO pfet_01v8_lvt 60/1 in 5 µm fingers, XMNO
       nfet_01v8_lvt 20/1 (both at L = 1 µm since B2)
     - drive_source, drive_sink, swing_low_10k and swing_high_10k rows (ab_window bench, five
       corners)
     - with 50 mV across it, XMPO sources at least 90.6 µA (sf) and XMNO sinks at least 115.0 µA
       (fs); into 10 kΩ the output reaches 14.9 to 22.3 mV from VSS and 19.7 to 28.1 mV from VDD
     - closed
   * - A2
     - The gate lines leave the supply when cold: VABP = −0.02 V and VABN = 1.12 V at ss, 0 °C.
     - serious
     - the n loop (XMNO, XMNAB, the VABN stack) in nfet_01v8_lvt, because with nfet_01v8 the two
       output gates need 1.065 V of 1.1 V at ss, 0 °C (notes/failures.md); XMPAB, XMNAB and each
       stack's second device with their bodies on their own gate lines (B2), forward-biased by
       their VSG cold
     - vabp, vabn, vabp_10k and vabn_10k rows (quiescent bench, five corners)
     - VABP at least 210 mV (sf), VDD − VABN at least 367 mV (ss), either load
     - closed
   * - A3
     - A two-stage class AB loses its bandwidth with 10 kΩ: 85 kHz at fs with 1 µA of quiescent
       current.
     - serious
     - three stages with nested Miller compensation: 2.6 pF with 110 kΩ from OUT to O1, 0.88 pF
       from OUT to Y and 0.15 pF from X to Y (B1)
     - aol_10k, ugb_10k and follower_10k rows; the locked aol, ugb and follower rows on lowba_ab
     - with 10 kΩ, UGB 104.8 (fs) to 145.3 kHz, DC gain 64.2 to 86.5 dB, follower error at most
       5.8 mV; with 1 MΩ, UGB 136.7 to 183.7 kHz (the stretch row's 250 kHz is missed), gain at
       least 98.0 dB
     - closed
   * - A4
     - Phase margin under 50° at ff with 1 µA of quiescent current in each output device.
     - serious
     - 1.300 µA at tt, set by the translinear loops XMPO + XMPAB = XMPD1 + XMPD2 and XMNO + XMNAB =
       XMND1 + XMND2 + XRABN, every device pair of a loop of one type, length and finger width;
       rows iq and iq_10k at 0.75 to 1.5 times the tt value, pm_10k at nine levels
     - iq, iq_10k, pm_10k, pm, power_all and power_10k rows at the five corners
     - 1.094 (sf) to 1.667 µA (fs) with 1 MΩ, 0.84 to 1.28 times the tt value; least phase margin
       51.2° with 10 kΩ (tt, VDD − 0.05 V) and 79.9° with 1 MΩ; supply at most 7.59 µW (ff,
       10 kΩ). The first cut's 0.57 to 2.1 times is B2
     - closed
   * - A5
     - The well-capacitor subtraction goes negative.
     - serious
     - as C3: the base-collector part of the bipolars alone is subtracted
     - ``make wells`` in .ci/run
     - current, no negative capacitor
     - closed

Review of release 2's first cut
-------------------------------

Release 2's first cut was run at the five corners with both loads and read by hand (B1 to B6).
Results in this section come from ``signoff run signoff/lowba_ab.toml`` on the commit that carries
this table, with the core extracted and every other block a schematic, unless a row names another
run. The fixes changed lowba_bias, which lowba shares: in lowba, whose ABEN is strapped to VSS, the
new clamps hold VABP at VDD and VABN at VSS and the AB stacks stay off. Every row of
signoff/lowba.toml is still met (SIGNOFF PASS) and its sign-off figures agree with the previous
record to the printed digits except the model's input-capacitance agreement at sf (0.06 to 0.04 %,
the transistors' pin capacitance 581.2 to 581.3 fF). runs/model_agreement.md, runs/characterisation.md
and the datasheet keep the records of their runs on 2026-12-24, before these changes.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 20 20 23 8

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Result
     - Status
   * - B1
     - With 10 kΩ the follower held at 0.74 to 1.01 V rings at 6.4 MHz, up to 217 mV peak to peak at
       tt after a 1 mV kick (the ring bench on the first cut, tt, ff and fs).
     - serious
     - the signal reached the pull-up's gate X only through XMPAB, whose pole sat inside the inner
       loop; 0.15 pF from X to Y (XCXY) carries the inner loop to X, the control pair's wells moved
       off X and Y onto the gate lines, and XMPAB carries about half the control current. Miller capacitance to X as well was tried again and lowered the gain
       margin with 1 MΩ under 9 dB (notes/failures.md)
     - ring, ring_10k, peaking, peaking_10k, gain_margin, gain_margin_10k rows at nine levels and
       five corners
     - ring at most 0.0042 mV with 1 MΩ and 0.12 mV with 10 kΩ; peaking at most 1.72 dB (tt,
       10 kΩ); gain margin at least 10.5 dB (sf, 1 MΩ) and 11.2 dB (tt, 10 kΩ). At the crossings
       (``make crossings VARIANT=ab``, runs/crossings_ab.md) three cases miss: the phase margin with
       10 kΩ at VDD − 0.05 V is 47.1° at ff, 1.1 V, 70 °C and 46.4° at sf, 1.3 V, 70 °C with low
       passives, and the gain margin with 1 MΩ is 8.3 dB at ss, 1.1 V, 0 °C with low passives
     - closed at the corners; the three crossings are listed, not mended
   * - B2
     - The quiescent current runs 0.57 to 2.1 times its tt value: the stacks' diodes sit at VSD =
       VSG, 0.07 to 0.11 V hot, where an L = 0.5 µm device passes half its current at VDD/2.
     - serious
     - three recorded attempts (notes/failures.md). Two stacked lvt pfet diodes cannot hold the p
       loop: at fs hot one of them falls under 4 kT/q and leaves saturation. Built: the output
       devices and the stacks' first diodes at L = 1 µm, the control pair and the stacks' second
       devices at L = 2 µm with their bodies on their gate lines, a 400 µm res_high_po (about 40 mV)
       in the n stack, whose constant drop counts more against kT/q cold than hot
     - iq and iq_10k rows (quiescent bench, five corners); ``make crossings VARIANT=ab``
     - 0.84 (sf) to 1.28 (fs) times 1.300 µA with 1 MΩ, 0.84 to 1.27 with 10 kΩ; at the crossings
       0.988 µA at least (ss, 1.1 V, 0 °C, low passives, 10 kΩ) and the power at most 7.86 µW
       (fs, 1.3 V, 70 °C), both met (runs/crossings_ab.md)
     - closed
   * - B3
     - The iq rows allow more than the power rows: at ff the supply reached 9.63 µW.
     - serious
     - a lower quiescent point (1.300 µA at tt, from 1.635); the loops' spread (B2); every added
       branch counted. VSRC stays on in lowba_ab: with it the supply holds 8 µW and switching it
       would add a series device to release 1's stage-2 line
     - power_all, power_10k and power_mismatch rows; ``make mismatch VARIANT=ab``
     - at most 7.53 µW with 1 MΩ and 7.59 µW with 10 kΩ (ff, 1.3 V); over the 50 offset seeds at tt
       the supply current is 5.477 µA mean, 0.247 µA σ, 4.977 to 6.101 µA, and the power at mean +
       3σ is 7.46 µW
     - closed
   * - B4
     - Disabling drives OUT to VDD: at ss with the input at 0.25 V OUT sits at 1.1 V for about
       10 µs, and with 10 kΩ the supply draws 22.7 µA on average over the 50 µs after the edge.
     - serious
     - XMCLAMPP (wide) and XMCLAMPN (weak) take VABP to VDD and VABN to VSS while ABEN is low, in
       that order, with XMPDY weak and XMPDX 4/0.5, so the pull-up is off before Y falls; O1 is no
       longer pulled to VSS, which threw OUT 0.1 V down through the outer Miller capacitor
     - off_rise, off_rise_10k, off_supply, off_supply_10k rows (startup bench, both input sides);
       the off-state probe (a scratch deck with EN low, not kept) at tt, ff and fs
     - OUT rises at most 1.1 mV above its span with 10 kΩ and 23.2 mV with 1 MΩ at ff, but
       98.3 mV at fs with 1 MΩ, where the pull-up's leakage (103.6 nA) holds OUT above mid-supply;
       the supply over the 50 µs at most 0.36 µA. Disabled current 0.83 nA at tt, 89 nA at ff and
       306 nA at fs (startup bench's ioff_na), at ff 29.7 nA through XMPO into the load and 50.0 nA
       through XMPAB from X to Y; OUT falls at most 34.9 mV below its span (off_fall_mv, tt, 10 kΩ)
     - open at fs with 1 MΩ (signoff/pending), three attempts in notes/failures.md
   * - B5
     - With the output saturated low the driver has no current limit: 31.5 µA from the supply at
       tt, five times the quiescent supply.
     - serious
     - 24 VTP units in the source of each device of the driver's mirror, 2.4 µA; a limit in XMDR's
       source cost 5° of margin (notes/failures.md)
     - isat_low, isat_high and their 10 kΩ rows (saturation bench, five corners)
     - at most 5.99 µA saturated low and 3.42 µA saturated high (ff), either load
     - closed
   * - B6
     - The planned checks cannot see a small stability margin: the phase margin row reads 72 to 87°
       at the levels that ring, and a ring row of 1 mV passes any mode that does not grow.
     - serious
     - the gain margin of the openloop bench's loop at nine levels (every −180° crossing), the
       closed-loop follower's peaking at nine levels, and the ring bench (1 mV kick, steps under
       1.5 ns, trapezoidal integration) printing the peak-to-peak 6 µs after the kick and the ratio
       of successive swings, each with either load
     - on the first cut at tt with 10 kΩ the ring bench reads 99.8 to 217 mV at 0.74 to 1.01 V with
       a ratio of 1.02 to 1.04, while the gain margin and peaking read about 60 and 0 dB at those
       levels; at fs the gain margin reads 5.5 dB and the peaking 5.93 dB. Release 1 with its own
       load (``make review``, ``signoff sim signoff/lowba.toml BENCH --corner C``, no row): gain
       margin 28.3 (sf) to 40.9 dB, peaking at most 1.06 dB (ff), ring at most 0.0071 mV (fs)
     - closed

