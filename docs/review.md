# Design review: findings and the runs that close them

The plan was reviewed before any circuit was drawn. Each finding below names the test or run that
shows it handled, what that run gave, and its status. All runs are on the schematic (no block is drawn
yet) with `signoff sim signoff/lowba.toml BENCH --corner C` or `signoff run signoff/lowba.toml`, on the
circuits of the commit that carries this table.

## Serious findings

| Finding | Failing case | Fix | Test or run | Result | Status |
|---|---|---|---|---|---|
| DR1 | p pair in pfet_01v8 cannot conduct at VCM = 0.05 V; its source clamps | p pair in pfet_01v8_lvt, 36/3 (108 µm²) | gm bench at sf and ss (both 0 °C, 1.1 V): vbs_fwd, p-pair source and Gm at VCM = 0.05 V | sf: vbs_fwd 419 mV, SP 469 mV at 0.05 V, Gm 1.107 × mid-supply (dev_pct 10.7 %). ss: 381 mV, 431 mV, 1.094 × (9.4 %) | closed on the schematic |
| DR2 | the kit's sf and fs sections are p-slow and n-slow, the reverse of the usual reading | corners as locked: sf cold at 1.1 V, fs hot at 1.1 V | every row at the five locked corners, `signoff run` | worst vbs_fwd at sf (419 mV), least UGB at fs (124 kHz) | corners closed; crossings (fs cold, sf hot) not run yet, listed in signoff/pending |
| DR3 | the reference fixture delivered 135 to 140 nA | IREF 100 nA from VDD with 1 GΩ and 1 pF; pin current printed | power bench, iref_na at every corner | 100.52 to 100.80 nA, within 1 % | closed |
| DR4 | supply-current table missed branches | every branch by name, replicas at 1:4 or less | branches bench at tt, `make review` (device currents, schematic names) | total 4.148 µA (4.98 µW); branch table in the README | closed on the schematic |
| DR5 | EKV Gm budget overstated Gm; UGB failed with Cc = 5 pF | Cc in MIM, now 35 × 35 µm | openloop at fs (least UGB) and ff (least Cc) | fs: 124 kHz, PM ≥ 69.4°. ff: 156 kHz, PM ≥ 61.5° | met on the schematic; the row is judged on the extracted core, pending |
| DR6 | the bottom mirror's body-driven diode node adds a pole-zero pair | Rz (high_po, 65/0.35) in series with Cc; budget kept | openloop pm_deg at ff at all three input levels; a follower step | ff: 76.7°, 61.5° and 72.6° at 0.05 V, mid-supply and VDD − 0.05 V. The follower step has not been run | open: step run |
| DR7 | one gate line for a BDCCM's rail and cascode starves the cascode | separate VMN/VMNC and VMP/VMPC lines, each from a replica | mirrors bench at tt and ss (body bias of every mirror device); offset bench at tt without mismatch | largest body bias 171 mV (tt) and 173 mV (ss), under 0.3 V; all five corners ≤ 175 mV. Systematic offset 2.58 mV | closed on the schematic |
| DR8 | a pfet common-source second stage puts O1 under the window | nfet common-source stage with an lvt pfet source | openloop at ss prints vo1_mv; mirrors bench prints O1 beside the bottom cascode's source | ss: O1 488 to 579 mV over the three levels; at mid-supply O1 554 mV against a floor (bottom cascode source) of 81 mV and a ceiling of 977 mV | closed on the schematic |
| DR9 | the start-up row could not fail | inputs at 0.25 V and VDD − 0.25 V, IREF 20 µs late, settling as the last exit from ±30 mV | startup bench on a copy whose reference input is shunted to VSS (the bias cannot start) | copy: settle_us 400 (the whole window), the row fails. Product: 31.5 to 33.5 µs over the corners | run done; the planted fault entry is pending |
| DR10 | SN and SP were inner nets, so the wells cell and the probe could not reach them | SN, SP and the mirror body nets are core ports, wired to lowba_wells | gm bench: vbs_fwd from v(INP), v(INN), v(xdut.sn), v(xdut.sp) | tt 335 mV, worst 419 mV at sf | closed on the schematic; labels on metal wait for the drawn core |
| DR11 | the model bench fitted a core without its real bias | model bench lists all four cells; transistor UGB from the whole amplifier | model_ugb at every corner | no model yet | open |

## Lesser findings

| Finding | Case | Handling | Status |
|---|---|---|---|
| L1 | lowba_wells repeats the source junction, so input bias reads pessimistic | stated beside the input bias figure in the README | open until the extracted core, where the well capacitance is repeated too |
| L2 | with EN low the IREF pin must stay a sink | an nfet switch from IREF to VSS, on when disabled; bias_block bench | pin at 0.7 to 1.1 mV and 101 nA disabled at all five corners: closed |
| L3 | CI on two cores may take 30 to 40 minutes | no fault aims at the 50-sample offset row | the whole sign-off run took 15 s on 8 cores here |
| L4 | sidewall junctions count as much as area; 27 to 70 °C is a factor of about 27 | every MOS has as ad ps pd; ibias judged at 70 °C | ibias 3.3 to 9.3 nA at 70 °C: met |
| L5 | common-centroid with a well per device needs each input nfet split across two p-wells | waits for the drawn core | open |
| L6 | at the far end of the range each pair has little VDS | folding nodes at 80 to 98 mV (bottom) and 136 mV below VDD (top, tt) | the Gm row holds at every corner (worst 11.6 % at fs); no separate VDS report yet |
