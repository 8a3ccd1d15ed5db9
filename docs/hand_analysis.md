# Hand analysis: 16x16 3-T gain-cell eDRAM, 1.8 V devices

Milestone 1 (issue 2). Every device number below is taken from
`docs/device_report.md`, which `python -m umtile.devices --form long --report
docs/device_report.md` regenerates from the benches in `benches/devices`
(model library `libs.tech/combined/sky130.lib.spice`). Row ids in brackets
are the rows of `spec/bank16x16.yaml` whose `hand` field carries the result.
Corners are named by what the benches measured: `ff` is the leakiest nfet
corner; `sf` measured fast-n/slow-p and `fs` slow-n/fast-p, the opposite of
the kit's comments.

## 0. What the device benches say, and where the 0.1 V/decade rule holds

| quantity (85 °C unless said) | tt | ss | ff | source |
|---|---|---|---|---|
| nfet L=0.15 Ioff per um, Vds=1.8 V | 6.78 pA | 1.25 pA | 39.2 pA | device_report, nfet |
| nfet L=0.15 channel at Vgs=-0.3 V, per um | 11.3 fA | 1.25 fA | 118 fA | idem |
| nfet L=0.15 slope just below 0 V (SS0) | 108 mV/dec | 99.9 | 119 | idem |
| pfet L=0.15 Ioff per um | 6.27 nA | 1.08 nA | 39.8 nA | device_report, pfet |
| pfet L=0.25 Ioff per um | 0.78 pA | 0.34 pA | 1.93 pA | idem |
| n+/p junction, area, 1.8 V reverse | 0.835 pA/um² | same | same | junction table |
| n+/p junction, perimeter | 0.181 pA/um | same | same | idem |
| cap_mim_m3_1, area / perimeter | 2.00 fF/um², 0.151 fF/um | same | same | MIM table |
| res_xhigh_po Rsh (W = 0.35 um) | 2582 Ω/sq | same | same | resistor table |

The brief's rule of 0.1 V per decade (001_..., 3.1.1) holds for the nfet at
27 °C at every corner and length we use (SS0 78-100 mV/dec), and does **not**
hold at 85 °C for L = 0.15 um (108 mV/dec at tt, 119 at ff) nor for L = 0.5
(106). For the pfet the rule fails badly at L = 0.15 um (114-190 mV/dec: a
short-channel, DIBL-dominated device) and holds from L = 0.25 um (78-93
mV/dec). So below, channel currents at negative Vgs are **read from the
table**, never extrapolated by the rule. Two consequences carried into every
block: (a) no minimum-length pfet in any gate that is powered in standby
(L >= 0.25 um); (b) at 85 °C a 0.3 V gate underdrive buys 2.8 decades at tt
and 2.5 at ff, not 3.

The models' junction current does not depend on temperature-corner
(`tt`, `ss`, `ff` give the same), is saturated (it barely depends on reverse
bias above 0.1 V, so the thesis' relaxed-junction-bias benefit, 000_..., 4-2-2,
does not appear in these models), and the resistor and MIM sections do not
move with the FET corners (their own corners are the `hh`/`ll` sections); the
resistor shows no temperature coefficient in the model.

## 1. Supply, hold level, bit-line swing and device stress [device_stress, hold_level]

Chosen levels:

| node | low | high | why |
|---|---|---|---|
| VDD | — | 1.8 V | the devices' nominal supply |
| write word line WWL | −0.30 V (hold), 0 V (first pull-down step) | 1.8 V | §3 |
| write bit line WBL | 0 V | 1.5 V | the stored '1' is limited by WWL − Vth(body) ≈ 1.2 V anyway, so a 1.5 V WBL costs nothing and keeps WBL − WWL(hold) within 1.8 V |
| read bit line RBL | precharge 1.8 V; parked at 0 V in standby | | no read-path leakage in standby |
| read word line RWL | 0 V | 1.8 V | |

Rating: 1.98 V (1.8 V + 10 %) across any two terminals, `umtile/tech`.

Worst pairs, by state:

* Cell write device in hold, '0' stored, WBL high: Vdg = 1.5 − (−0.3) = **1.80 V**.
* Cell write device in hold, '1' stored (SN ≈ 1.2 V): Vdg = 1.50 V.
* WWL driver, a plain inverter between 1.8 V and −0.3 V would see 2.1 V
  across the off device: over the rating. Hence an output stage with a
  cascode on each side, gates at 0 V: pfet P2 (gate 0 V) between the pull-up
  and WWL, nfet N3 (gate 0 V, in an isolated p-well at −0.3 V) between WWL
  and the −0.3 V pull-down, and a separate nfet to VSS for the first
  pull-down step (the two-step pull-down of the thesis' PDWD, 000_..., 4-2-4).
  With WWL high, the node between N3 and its pull-down settles where N3's
  channel leakage equals the pull-down's, i.e. N3's Vgs ≈ 0 give or take its
  DIBL, so V_mid ≈ −0.1 V and N3's Vds ≈ 1.8 + 0.1 = **1.90 V** — the highest
  pair in the bank, 80 mV under the rating [device_stress hand = 1.90 V].
  With WWL at −0.3 V the pfet cascode's source node sits near 0 V, so
  P1 sees ≈ 1.8 V and P2 ≈ 0.3-0.4 V.
* Pump: in a cross-coupled single-stage negative pump every switch's gate and
  drain are the two flying nodes, each swinging over one VDD, so gate-drain
  and drain-source stay ≤ 1.8 V; the isolated p-well bodies follow the most
  negative node. The DNW of the pump is tied to VSS, so no junction of it sees
  more than 1.8 V either.

## 2. Storage-node capacitance [cell sizes]

Cox = ε_ox / t_ox = 3.453e-11 F/m / 4.148 nm (toxe of nfet_01v8) = **8.32 fF/um²**.

C_SN = Cox·W_s·L_s (storage device gate, inverted when SN holds a '1')
+ C_par (write device drain junction 0.12 fF + sidewall 0.1 fF + gate-drain
overlap cgdo·W = 0.245 fF/um × 0.50 um = 0.12 fF + li1/met wiring ≈ 0.2 fF
→ **0.5 fF**) + C_MIM (an optional cap_mim_m3_1 over the cell, plate to VSS).

MIM over a 1.9 × 1.9 um cell: capm spacing 0.84 um to the neighbour leaves
1.06 × 1.06 um (≥ capm.1 width 1.0 um): 1.12 um² × 2.00 + 4.24 um × 0.151
= **2.9 fF**.

| candidate storage device | Cox·W·L | C_SN, no MIM | C_SN with MIM |
|---|---|---|---|
| W 0.42 / L 0.50 | 1.75 fF | 2.25 fF | 5.15 fF |
| W 0.84 / L 0.50 | 3.50 fF | 4.00 fF | 6.90 fF |
| **W 0.84 / L 0.94** | 6.57 fF | 7.07 fF | **9.97 fF** |
| W 1.00 / L 1.20 | 9.99 fF | 10.5 fF | 13.4 fF |

## 3. Leakage paths and retention at 85 °C [retention_hold, retention_zero, retention_ratio]

Write device: **nfet_01v8_lvt, W_w = 0.50 um, L_w = 0.15 um**. A first pass
with a standard-Vth nfet_01v8 of 0.42/0.15 um met retention on the
schematic bench but missed the 1 ns write time at tt (1.05 ns at 27 °C,
1.17 ns at 85 °C, `python -m umtile.cells.gc3t_bench`): a source follower
that starts 0.55 V below its gate leaves the '1' at 1.05 V and creeps
towards it. The low-Vth device raises the '1' to ≈ 1.2 V and writes faster;
its larger channel leakage is exactly what the negative hold removes,
which is the thesis' point (000_..., 4-2-4: the pulled-down word line keeps
the cell transistor off). Its drain is the storage node: area
A = 0.50 × 0.29 = 0.145 um², perimeter P = 2(0.50 + 0.29) = 1.58 um.

* Junction: I_j = A·J_A + P·J_P = 0.145 × 0.835 + 1.58 × 0.181 = **0.407 pA**
  (all corners). The stored '1' (SN ≈ 1.2 V above the grounded p-well) sees it;
  the stored '0' (SN = 0 V) has no junction bias, and if the '0' rises the
  junction pulls it back.
* Channel, '1' with WBL at 0 V (worst for a '1'), Vds ≈ 1.2 V: the
  nfet_01v8_lvt rows "(Vds 1.2 V)" of device_report, × 0.5 um:
  hold at 0 V: 17.5 pA (tt), 4.2 pA (ss), **82 pA (ff)**;
  hold at −0.3 V: 31 fA (tt), 7 fA (ss), **150 fA (ff)**.
* '0' with WBL high: the same channel current the other way (Vgs = −0.3 − V_SN),
  opposed by the junction as soon as SN rises; with the hold the '0' is never
  the limit.
* GIDL and gate leakage are absent from the models (agidl = 0, igcmod = 0 in
  the 1.8 V nfets). Bound for GIDL, with the BSIM4 form
  I ∝ exp(−3·t_ox·BGIDL / (V_dg − EGIDL)), the model's own BGIDL = 2.3e9 V/m and
  the BSIM4 default EGIDL = 0.8 V: the exponential is exp(−39.7) = 5.6e-18 at
  the storage node's worst V_dg = 1.2 + 0.3 = 1.5 V, and exp(−28.6) = 3.7e-13
  at the worst V_dg anywhere in hold (1.8 V, on the bit-line side, where it
  flows from the bit line to the body, not from the storage node). With a
  prefactor of up to 1e-6 A/V, W = 0.5 um and the BSIM4 (V_dg − EGIDL)/3t_ox
  field term, the storage node sees < 1e-27 A: negligible next to I_j.
  Gate leakage through 4.1 nm of oxide at ≤ 1.2 V: we take an upper bound of
  1e-15 A/um² for direct tunnelling at this thickness and bias (an assumption,
  not from our references; to be replaced by a measurement if a model with
  igcmod appears): × 0.79 um² = 0.8 fA, 0.2 % of I_j. The negative hold
  raises the gate-drain field at the storage node from 1.2 V to 1.5 V only,
  less than the 1.8 V that any bit-line-side junction already sees.

Retention definition: the '1' may fall from V_1 to V_min.
V_1 = 1.8 − Vth_lvt(V_sb ≈ 1.2) ≈ 1.8 − 0.55 = 1.25 V at 85 °C, less the WWL
fall-through coupling 2.1 V × 0.12 fF / 10 fF = 0.03 V → ≈ 1.22 V.
V_min = 0.60 V, so that the storage device (Vth 0.51 V at ss, 85 °C, L ≈ 1 um)
still reads with margin (§4). ΔV = 1.22 − 0.60 − 0.03 (3σ mismatch of the
storage device's Vth, 3.356 mV·um / √0.79 × 1.1 × 3) ≈ **0.59 V**.

t_ret = C_SN · ΔV / (I_j + I_ch), with C_SN = 9.97 fF:

| corner | I, hold −0.3 V | t_ret hold | I, hold 0 V | t_ret 0 V | ratio |
|---|---|---|---|---|---|
| tt | 0.438 pA | 13.4 ms | 17.9 pA | 0.33 ms | 41 |
| ss | 0.414 pA | 14.2 ms | 4.6 pA | 1.28 ms | 11 |
| ff | 0.557 pA | **10.6 ms** | 82.4 pA | **0.071 ms** | **148** |

So the target "≥ 10 ms at the leakiest corner" is met on paper with 6 % to
spare, and only with the MIM over the cell: without it (7.07 fF) ff gives
7.5 ms. The retention with the hold is mostly junction-limited (I_j is 73 %
of the total at ff, 93-98 % elsewhere). The ratio target of 30x is read at
the leakiest corner (ff, 148x); at ss it is 11x, because there the channel
current without the hold is small to begin with. The retention at 0 V is
not an operating mode of this cell: with the write device chosen for speed,
the bank depends on the hold, and the spec row `retention_zero` reports the
figure as the baseline of the comparison (revised once, at this milestone,
from a 0.1 ms limit: see its `revised` field). Losing the hold level fails
`retention_hold`, which is the planted fault of issues 5 and 6.

The first schematic benches (`python -m umtile.cells.gc3t_bench`) gave, at
85 °C: 14.2 / 12.9 / 12.2 ms with the hold (tt / ss / ff) and 0.41 / 1.97 /
0.092 ms without; the sf section (fast n) is the worst with the hold, 11.4 ms.

Why −0.3 V and no lower: at −0.3 V the channel current at ff is 37 % of the
junction current. At −0.4 V it would be ≈ 4.5 % (0.074 pA/um at Vds 1.2 V,
read off the table one decade on): retention +35 % at ff but only +7 % at
tt, for a word-line driver whose cascode would then see ≈ 2.0 V (over the
rating), a write bit line that would have to drop to 1.4 V (one stress
pair, WBL high against the held word line, is already at 1.8 V), a pump
working against a deeper output with lower efficiency, and a larger
word-line swing (and charge from the pump) on every refresh. The extra
retention at ff is the lever to pull if the extracted cell falls short.
−0.2 V is too shallow: the channel at ff (0.5 × 2.46 pA = 1.2 pA) would be
three times the junction current and cut the retention to a third.

## 4. Read margin and sense-amplifier offset [read_margin, sa_offset]

Read path: RBL precharged to 1.8 V, read device (gate RWL, W 0.84 / L 0.15)
in series with the storage device (W 0.84 / L 0.94) to VSS.
C_RBL = 16 × (half a shared drain contact 0.24 fF + sidewall 0.15 fF)
+ 30 um of met2 × 0.1 fF/um + sense-amplifier input 3 fF ≈ **12 fF**.

'1' at V_min = 0.60 V, ss, 85 °C: Vov = 0.60 − 0.51 = 0.09 V; with
k' from the table's Idsat (96.6 uA for W/L = 1 at Vgs = 1.8: k' = 2 × 96.6 /
1.29² = 116 uA/V²), I ≈ 100 nA × 0.89 + ½ × 116 × 0.89 × 0.09² uA ≈ 0.5 uA.
In t_sense = 10 ns: ΔV_1 = 0.5 uA × 10 ns / 12 fF = 0.42 V. '0' (SN ≈ 0):
the storage device is 5 decades off, ΔV_0 < 1 mV. The reference is a replica
column discharging at half the current, ΔV_ref ≈ 0.20 V at the same corner.
Margin = min(0.42 − 0.20, 0.20 − 0) = **0.20 V**.

Sense amplifier: nfet input pair W 2 / L 0.5. From the model
(delvto = A_VT/√(WL) × geometry factors, A_VT = sw_mm_vth0 = 3.356 mV·um,
factors (1 + 0.064/L)(1 + 0.245/W)(1 + 0.056/WL) ≈ 1.29): σ_Vth = 4.31 mV
per device, σ_pair = √2 × 4.31 = 6.1 mV, **3σ = 18.3 mV**. Margin / 3σ =
0.20 / 0.0183 = **10.9** (target ≥ 3). The sa_offset limit of 25 mV leaves 35 %
for the latch's own mismatch, which the Monte Carlo of issue 6 measures.

## 5. Write time [write_time]

'1' write: the write device (nfet_01v8_lvt 0.50/0.15) is a source follower
charging C_SN = 10 fF. With I = ½k(1.8 − V − Vth(V))²,
k = 2 × 0.5 × 501 uA / (1.8 − 0.454)² ≈ 277 uA/V² (table Idsat, tt 85 °C)
and Vth(V) ≈ 0.454 + 0.17 V (linearised body effect), V_final = 1.346 / 1.17
= 1.15 V and

t(0 → 0.9 V_final) = C / (½k · 1.17) · [1/(1.346 − 1.17 V)] from 0 to 1.035
= 10 fF / 162 uA/V · (7.41 − 0.74) = **0.41 ns**,

plus ≈ 0.05 ns from the word line's 50 % point: **0.46 ns** typical. The
bench gives twice that (0.95 ns at tt, 85 °C): the square law misses the
velocity saturation at the start and the subthreshold creep at the end
that sets "within 10 % of the final level". So the device was sized on the
bench, and this estimate is a lower bound only. The '0' write starts at
Vgs = 1.8 V and ends in the linear region: ten times faster (0.08 ns).
The MIM over the cell costs 40 % of the '1' time.

## 6. Pump, detector and standby current [pump_ripple, standby_current]

Load of the hold level in standby: 16 word lines on write-device gates
(no gate current in the models; bounded at 16 × 16 × 0.063 um² × 1e-15 A/um²
= 16 aA by the same gate-tunnelling bound), the WWL drivers' junctions in
the isolated p-well (≈ 420 um² of DNW region, bounded by the n+/p area
density 0.835 pA/um² → 0.35 nA), and the cascode leakage (pfet L ≥ 0.25:
16 × 1.93 pA at ff = 31 pA). **I_load ≈ 0.4 nA**, say 1 nA.

Pump: single-stage cross-coupled negative pump, C_fly = 5 fF (2.5 um² MIM),
reservoir C_res = 2 pF (1000 um² of cap_mim_m3_1 stacked over the row
drivers and column periphery). Step per transfer
ΔV = C_fly (VDD − |V_hold|) / (C_res + C_fly) = 5 × 1.5 / 2005 = 3.7 mV.
A row refresh pulls one word line 0 → −0.3 V: C_WWL = 16 × (0.5 fF gate
+ 0.2 fF overlap) + 30 um × 0.1 fF/um ≈ 14 fF, 4.2 fC → 2.1 mV (refresh is
distributed, one row at a time, so steps do not pile up).

Detector: res_xhigh_po divider from VDD to V_hold, R = 5 MΩ (2.1 V → 0.42 uA;
5 MΩ / 2582 Ω/sq × 0.35 um = 678 um of 0.35 um poly), sampled, not idling
(as the thesis' gate-received detector avoids DC current, 000_..., 4-4-1):
on for 0.25 us every 5 us (its RC, 5 MΩ × ≈ 25 fF = 0.13 us, settles in the
on-time), average **21 nA**; a clocked latch comparator has no static current.
Drift between samples: 1 nA × 5 us / 2 pF = 2.5 mV.
Ripple ≈ pump step + refresh step + drift = 3.7 + 2.1 + 2.5 = **8.3 mV**
(limit 10 mV).

Standby budget at 85 °C, ff (worst):

| part | estimate |
|---|---|
| array: 256 cells, '1's at I_j (half the cells) | 0.05 nA |
| periphery nfets (≈ 150, W 1 um, L 0.15, off) | 150 × 39 pA = 5.9 nA |
| periphery pfets (≈ 150, L ≥ 0.25) | 150 × 1.9 pA = 0.3 nA |
| hold-level load through the pump (efficiency ≈ 40 %) | 2.5 nA |
| detector divider, 5 % duty | 21 nA |
| slow ring oscillator for the 200 kHz sample clock, C_sw ≈ 55 fF | 55 fF × 1.8 V × 200 kHz = 20 nA |
| pump switching while enabled | ≈ 2 nA |
| DNW / p-substrate junction (420 um² at 0.835 pA/um², bound) | 0.35 nA |
| **total** | **≈ 52 nA → 60 nA with margin** |

With minimum-length pfets in the periphery instead, the same 150 pfets would
draw 150 × 39.8 nA = 6 uA at ff: twelve times the whole budget. Hence the
L ≥ 0.25 um rule of §0.

## 7. Areas [cell_area_gc3t, cell_area_6t, cell_area_ratio, bank_area]

Rules used (sky130 logic rules, periphery): diff width 0.42 for a contacted
device, diff spacing 0.27 (difftap.3), poly width 0.15, contacted diffusion
end 0.29 (licon 0.17 + enclosures), licon-to-gate 0.055, nwell enclosure of
p-diff 0.18, nwell spacing to n-diff 0.34, met1 pitch 0.34, met2 pitch 0.46.

3-T cell, mirrored neighbours sharing the VSS and RBL contacts:
x = storage/read diffusion 0.84 + diff spacing 0.27 + write diffusion 0.50
+ 0.27 to the neighbour ≈ 1.88, rounded to 1.9 for the MIM plate (§2);
the write device's lvtn implant must keep its enclosure and spacing
(lvtn.4b, lvtn.9), which the layout of issue 4 has to prove;
y = half VSS contact 0.145 + L_s 0.94 + shared node 0.25 + L_r 0.15 + half RBL
contact 0.145 + poly end-cap / spacing ≈ 1.9.
**1.9 × 1.9 = 3.6 um²**. Lines: WWL and RWL on met1, WBL and RBL on met2,
the MIM top plate (VSS) on met4.

Logic-rule 6T (no SRAM-core rules): two n-diffusions (pass + pull-down,
0.42 + 0.42) and two p-diffusions (0.42 each) across the cell with two
n-to-p separations (0.18 + 0.34) and one p-to-p spacing (0.27): x = 0.84 +
2 × 0.52 + 0.84 + 0.27 + 0.27 ≈ 3.26 um; y = two contacted poly pitches per
column (2 × 0.46) + poly end-caps and the cross-couple contacts ≈ 2.2 um.
**≈ 7.2 um²**. Ratio 3.6 / 7.2 = **0.50** (limit 0.55).

Bank, 16 × 16: array 256 × 3.6 = 924 um² (30.4 × 30.4 um); WWL drivers in one
DNW region (≈ 20 × 34 um with DNW enclosure and its ring) 680 um²; RWL
drivers and decode 300 um²; column periphery (precharge, sense, write
drivers) 30.4 × 20 = 610 um²; pump logic 200, detector resistor 475 (under
the MIM), refresh and timing 200 um²; the 1000 um² reservoir MIM stacked over
the periphery takes no area of its own. Sum 3389 um², +25 % for rings and
bounding-box waste: **≈ 4300 um²** (limit 7500; the public 16x16 SRAM is
45,806 um²).

## 8. Limits set from this analysis

Each limit in `spec/bank16x16.yaml` is the team's target where this analysis
reaches it, with the hand value beside it; where the analysis shows the
target reachable only at some corners (the 30x retention ratio), the row says
so in `limit_reason`. No limit has been revised yet (`revised: null`).

## 9. Where the drawn cells disagree with §7 (measured after the layouts)

`python -m umtile.cells.areas` reads the pitches of the signed-off tiles
(tests/test_gc3t_layout.py, tests/test_sram6t.py):

| cell | hand | drawn | what the hand estimate missed |
|---|---|---|---|
| 3-T, MIM over the cell | 3.6 um² | 2.540 × 2.685 = 6.82 um² | MIM bottom plates of different caps must stand 1.2 um apart (capm.2b, KLayout) and capm 1.34 um from any other met3 (Magic capm.11): the 0.84 um capm spacing alone was counted |
| 3-T, MIM 1.155 × 1.0 with a VSS bottom plate shared across the array (the default) | — | 1.995 × 3.260 = 6.50 um² | the storage node's met3 island under the capm's via3 must stand 1.34 um from every capm (capm.11, capm.2b_a): that, not the capm spacing, sets the height |
| 3-T, no MIM | — | 1.995 × 2.120 = 4.23 um² | the low-Vth write gate must stand 0.36 um from the standard-Vth gates (lvtn.3a), and the tap band |
| logic-rule 6T | 7.2 um² | 2.440 × 2.590 = 6.32 um² | smaller than estimated: gates vertical, cross-couple on li1, taps shared by four cells |

So at this milestone `cell_area_gc3t` and `cell_area_ratio` fail (1.03 with
the MIM on a shared VSS plate, 0.67 without any MIM, against 0.55). The
limits stay as the brief set them. A MIM per cell cannot meet the area
target under these rules; what remains for issue 4 is to raise the storage
capacitance without the MIM (a storage gate over more of the cell, or the
2-T cell the brief plans), or to lower the junction leakage that sets it.

Issue 4's attempt at the area rows, and the measured area-retention trade-off: §10.

## 10. Cell area against retention (issue 4)

Result: **no 3-T cell drawn under these rules meets `cell_area_ratio`
(≤ 0.55 × 6.32 = 3.48 um²) and `retention_hold` (≥ 10 ms at ff, 85 °C) at
once.** The smallest cell that keeps every other cell row (retention, ratio,
write time, on the schematic and the extracted view) is 4.44 um² (ratio 0.70);
the largest cell that fits 3.48 um² keeps 5.3 ms at ff on the extracted
netlist. The default cell (MIM, 6.50 um²) is unchanged; no limit changed.

Measured with `python -m umtile.cells.gc3t_bench --tradeoff` (cells without
the MIM drawn by the same generator, `gc3t_bench.TRADEOFF`; every cell alone
with its ring: Magic and KLayout DRC 0, LVS match; retention with the −0.30 V
hold at 85 °C, write time worst of 27/85 °C; points in
`build/results/gc3t/area_tradeoff.json`):

| storage W/L, write W (lvt) | pitch (um) | area um² | view | retention tt / ss / ff (ms) | ratio ff | write tt / ss / ff (ns) |
|---|---|---|---|---|---|---|
| 0.42/0.94, 0.42 | 1.570 × 2.120 | 3.33 | sch / ext | 5.65 / 5.10 / 4.81 — 5.78 / 5.12 / 5.00 | 124 / 122 | 0.84 / 0.94 / 0.79 — 0.85 / 0.95 / 0.80 |
| 0.42/1.00, 0.42 | 1.570 × 2.180 | 3.42 | sch / ext | 5.97 / 5.39 / 5.08 — 6.11 / 5.41 / **5.29** | 124 / 122 | 0.86 / 0.97 / 0.81 — 0.87 / 0.98 / 0.82 |
| 0.64/0.94, 0.42 | 1.790 × 2.120 | 3.80 | sch / ext | 8.30 / 7.44 / 7.09 — 8.44 / 7.47 / 7.30 | 125 / 123 | 0.90 / 1.00 / 0.85 — 0.91 / 1.01 / 0.86 |
| 0.84/0.94, 0.50 | 1.995 × 2.120 | 4.23 | sch / ext | 9.70 / 8.78 / 8.34 — 9.85 / 8.83 / 8.55 | 132 / 132 | 0.90 / 1.00 / 0.83 — 0.90 / 1.01 / 0.84 |
| 0.84/0.94, 0.42 | 1.990 × 2.120 | 4.22 | sch / ext | 10.64 / 9.53 / 9.12 — 10.77 / 9.52 / 9.32 | 124 / 124 | 0.94 / 1.05 / 0.89 — 0.95 / 1.06 / 0.90 |
| **0.84/1.05, 0.42** | 1.990 × 2.230 | **4.44** | sch / ext | 11.74 / 10.48 / **10.06** — 11.89 / 10.50 / **10.28** | 125 / 124 | **0.991** / 1.11 / 0.94 — **0.998** / 1.12 / 0.94 |
| default: 0.84/0.94, 0.50, MIM 1.155 × 1.0 | 1.995 × 3.260 | 6.50 | sch / ext | 14.26 / 12.95 / 12.25 — 15.62 / 13.99 / 13.58 | 132 / 130 | 0.95 / 1.06 / 0.88 — 0.98 / 1.10 / 0.91 |

(The 16 × 16 array of the 4.44 um² cell with one ring was also checked:
Magic 0, KLayout 0, LVS match.) What the sweep shows:

* Retention at ff is linear in the storage gate area G = W_s·L_s:
  ≈ 0.7 ms + 10.8 ms/um² × G (extracted; 0.55 + 10.8 × G on the schematic).
  10 ms needs **G ≥ 0.86 um²** (extracted), 0.88 um² (schematic). The
  extracted view gains only 2-4 % over the schematic without the MIM (the
  wiring adds little to SN).
* The write time bounds G from above: with the 0.42 um write device the tt
  write time reaches 1.0 ns at G ≈ 0.88 um² (0.998 ns extracted at 0.882;
  the 0.42/1.20 storage device gives 1.06 ns on the schematic). A wider
  write device writes faster but leaks more: at W 0.50 the ff retention per
  um² of gate drops 8 % (8.55 against 9.32 ms at 0.79 um²), so the window
  closes. The only passing point found is 0.84/1.05 with W 0.42, with
  0.6 % (schematic ff retention) and 0.2 % (extracted tt write time) to spare:
  not a margin to build a bank on.
* Area: in this floorplan the cell is G plus 3.0-3.6 um² of everything else
  (read device, write device, four diffusion and three poly contacts, the
  tap band, the spacings); 3.48 um² leaves room for G ≤ 0.42 um² at the
  narrowest stack, half of what 10 ms needs. Meeting both would need the
  overhead cut to ≤ 2.6 um² with G ≈ 0.88 um², i.e. the gate over a quarter of
  the cell; the hand floorplans tried below do not come near.
* Minimum storage-node diffusion: the write device at W 0.42 (the contacted
  minimum) instead of 0.50 cuts the SN junction (area 0.145 → 0.122 um²,
  perimeter 1.58 → 1.42 um) and the channel leakage by 16 %: +9 % retention
  at ff (9.12 against 8.34 ms), at +5 % write time. Its end cannot shrink
  below the contacted 0.29 um (licon 0.17 + 0.055 to the gate + 0.06
  enclosure), and the SN needs that contact to reach the storage gate
  (no buried contact in sky130), so there is no further lever here.
* lvtn.3a: in the no-MIM tile the y pitch is set by the tap band (2.12 um)
  and the lvtn.3a term is 2.09 um, so the 0.36 um spacing costs nothing
  there; the write devices of mirrored columns already share one lvtn region
  (their WWL poly joins on the column edge). A standard-Vt write device
  (0.42, no MIM, same pitch; `gc3t_bench.tradeoff({...: GC3T(mim_w=0,
  w_write=0.42, write_lvt=False)}, ("schematic",))`) gives 9.13 / 7.42 /
  10.45 ms and 1.06 ns at tt: the lower '1' fails ss and the write time.
* Tap band and bit-line contacts: already shared by the mirrored rows (RBL
  at y = 0, WBL and the tap band at y = H); nothing left to share.
* Other floorplans, by hand (same rules): the write device in line with the
  stack (the stack's width across the cell) needs the storage poly head
  beside the stack (0.52 um) and 0.69 um of height for the write diffusion;
  (0.75 + W_s)(1.6 + G/W_s) with G = 0.88 is ≥ 4.1 um² for every W_s.
  Poly over field adds ≈ 0.1 fF/um² against 8.3 fF/um² of gate: nothing.
  Any MIM costs a y pitch of ≥ 0.42 + 1.0 + 1.34 + 0.50 = 3.26 um (capm.1,
  capm.11, island) and an x pitch ≥ 0.84 + 1.0, ≥ 6.0 um².
  A metal finger capacitor over the cell would count on the extracted view
  only; on the schematic it would be an ideal capacitor (not allowed).

What is left is a decision, not a layout: either the 2-T cell the brief
plans, a lower leakage per um of SN diffusion than these models give, or a
revised area row (not ours to change). If the MIM is to go, the 4.44 um²
cell above (ratio 0.70) is the smallest that keeps every other cell row.

## 11. WWL driver (issue 5): revised output stage

§1's numbers for the driver change with the revised schematic
(`umtile/periph/wwl_driver.py`):

* The step-1 pfet to VSS is gone (a pfet with its gate at 0 V stops at
  |Vtp| ≈ 0.8 V). Step 1 now runs through the nfet cascode N3 and an nfet N5
  from its source node M to VSS (body PWISO); step 2 through N3 and N4 to VNEG.
* N5 is on whenever WD is high, so M sits at 0 V before and while WWL is
  high: N3's drain-source is WWL − 0 = 1.80 V plus WWL's overshoot, instead of
  §1's 1.8 + |V_mid| ≈ 1.90 V that a fast WWL edge pushed over the rating
  (M still at −0.3 V when WWL rose). N3's gate (SELBX) is 0 V in the write, so
  gate-drain is 1.80 V as well; its body is M (own p-well), so drain-body too.
* The gates of N3/N4/N5 (SELBX, HOLDX, WDX) come through nfet pass devices
  with gate VDD: high level VDD − Vth(body) ≈ 1.2-1.3 V on an edge, creeping
  in a long hold to the DC level where the pass device's subthreshold current
  equals the node's junction leakage: measured 1.44-1.65 V (static bench,
  `holdx_v`, tt/ss/ff, 27/85 °C), i.e. N3/N4 gate-source ≤ 1.65 + 0.30 =
  1.95 V: the driver's narrowest DC margin (35 mV at ff 27 °C).
* Miller kick of a fast input edge on an inverter output: δ ≈ ΔV·C_gd/C_node;
  with C_gd ≈ 1 fF (0.84 + 0.84 um of gate) and ≈ 5 fF on a bare node, δ ≈ 0.2 V
  (2.0-2.09 V measured with 50 ps ideal edges on the old schematic and on a first
  revision without the capacitors). An nfet
  MOS capacitor of 1 um² (≈ 8 fF) on SELB and on HOLD brings δ under 0.1 V.
* Hold current from VNEG per row: N5 at V_GS = 0.3 V (source M at −0.3 V,
  gate 0 V) dominates; 2 x 0.5 um at L 0.15 measured 0.2-2.2 nA (tt/ss/ff,
  27/85 °C): 16 rows ≤ 35 nA of the 500 nA budget. A wider N5 (2 x 1.0 um,
  faster step 1) measured 5.4 nA at ff 85 °C, so N5 stays at 2 x 0.5 um.

## 12. Hold-level loop as built (issue 5, schematic) [hold_level, pump_ripple, standby_current]

What changed against §6, and why (numbers from the schematic benches named
beside them; corners and commands in the issue-5 report):

* **Detector: capacitive, not resistive.** A res_xhigh_po divider from VDD to
  VNEG pushes its own current into VNEG while it is on: 10 MΩ carries
  0.21 uA and needs a few hundred ns to settle (distributed RC of 1.4 mm of
  poly), about 60 fC per sample = 30 mV on 2 pF and a 15-30 nA load on a pump
  sized for the bank's 1 nA (§6 missed this: the divider's current is a load
  on the pump, not only on VDD). A first run with it left VNEG at +0.25 V.
  The detector now samples −VNEG on N_S = 6 unit MIMs and compares it with
  VDD on one unit MIM (plus 5 dummy units, so both inputs see the same
  capacitance): trip at −VDD/6 = −0.300 V, a capacitance ratio. Charge taken
  from VNEG per sample ≈ 6 × 2.6 fF × 0.3 V ≈ 5 fC. The VNEG-side switches
  are lvt devices whose gates are cap-coupled from the clock and clamped one
  Vth above VSS (swing ≈ +0.5 / −0.6…−0.9 V), so no pair sees more than ~1 V.
* **Oscillator: one square-law bias, every gate starved.** A composite long
  pfet (16 × L 15 um) sets I₁ ≈ 14 nA at tt 85 °C (square law: 1.5× from
  ss 27 to ff 85 °C instead of the ~10× of a subthreshold bias); every gate
  has a header/footer mirror of I₁/M_REF, so no slow edge draws more than
  that. Outputs swing rail to rail (min/max within 20 mV of the rails).
* **Pump transfers during the slow edge.** With starved clock edges the
  falling flying node only goes about one Vth below VNEG while the transfer
  nfet passes the charge: ≈ 2 mV per edge on 3 pF with C_fly ≈ 7.6 fF; pump
  stress < 1 V everywhere. Delivered current with the clock always on and
  VNEG held at −0.30 V: 2.1 nA at tt 85 °C (C_res 2 pF then; benches/pump/pump.sp).
* **Ripple.** Bang-bang: while EN = 1 the pump makes two transfers per
  oscillator period (4-8 us), so the ripple is about two pump steps plus the
  2 mV refresh step plus the droop between samples: with C_res = 2 pF it
  measured 13-16 mV (85 °C), hence **C_res = 3 pF (1500 um² of MIM)**,
  which brings it to 6.5-10.5 mV — at the limit, not inside it with margin.
  The area has to come from stacking over logic (§7's 1000 um² was for 2 pF).
* **Loop current at 85 °C** (VDD, whole loop): 61-124 nA (ss-ff), inside the
  150 nA aim; the oscillator is most of it.

Open: the 27 °C and long (power-up) loop points, the ripple margin, and the
pump capacity (≈ 2-3 nA). The WWL driver's section 11 gives up to 35 nA of
hold current from VNEG (16 rows, ff 85 °C) against the 1 nA this loop was
sized and benched for: if that stands, the pump is an order of magnitude too
small and this loop must be resized with it.

Detector as measured (benches/level_detector/trip.sp, 1 us clock, 20 us
ramps): trip_up −0.287 V, trip_dn −0.291 V at tt/ss/ff 85 °C (hysteresis
4 mV, mostly the 2 mV-per-sample ramp), i.e. about 11 mV shallower than the
−0.300 V ratio: the sampling plate's bottom B is kicked below VNEG by SB's
gate edge while INL is still being reset, so −VNEG is over-read. Fixed-seed
Monte Carlo (tt_mm, 85 °C, seeds 1-4, 3.5 mV-per-sample ramp): −0.284,
−0.272, −0.280, −0.284 V, σ ≈ 6 mV. With the −0.285 V hold_level limit this
leaves no margin: release INL before GB falls (a delayed GB edge, within the
d1 window of the oscillator) is the next change.

**Loop with the bank's real load (issue 5 follow-up).** `hold_loop.run` now
loads VNEG (ILOAD of benches/pump/loop.sp) with 16 × the WWL driver's measured
per-row hold current, read per corner from its static bench
(`hold_loop.bank_load`, benches/wwl_driver/static.sp), unless ILOAD is given.
Loads: 13.4 / 3.26 / 34.8 nA at tt/ss/ff 85 °C, 1.15 / 0.21 / 3.54 nA at
27 °C. With the pump as sized (≈ 2-3 nA) the loop saturates (EN duty 1):
hold −0.191 / −0.276 / +0.012 V at tt/ss/ff 85 °C, and tt/ff 27 °C (−0.285 /
−0.275 V) are at or over the −0.285 V limit.
Scaling the pump (C_fly side 6-8 um, M_DRV 16-24) moves enough charge but
the ripple becomes 20-150 mV (ff 85 °C reaches −0.48 V). The cause is the
loop, not the pump: the detector samples once per oscillator period
(T_s = 5-8 us), so a bang-bang loop's ripple is at least
I_load·T_s/C_res = 34.8 nA × 6 us / 3 pF ≈ 70 mV at ff 85 °C (29 mV at tt).
Holding 10 mV needs I_load·T_s ≤ 30 fC: T_s ≤ 0.86 us with 3 pF (the
oscillator, now 40-100 nA, would need ~7× its current), or C_res ≈ 20 pF, or
a smaller load. The load is mostly the driver's N5 (gate 0 V, source at VNEG:
V_GS = +0.3 V in hold); holding N5's gate at VNEG in hold (a driver change)
would take the load back toward the ~1 nA this loop was built for, and is the
cheaper fix: a probe of the driver's static bench with N5's gate tied to VNEG
(scratch copy of the netlist, not a design) gave 0.020 / 0.013 / 0.037 nA per
row at tt/ss/ff 85 °C (0.6 nA for 16 rows at ff), against 0.84 / 0.20 / 2.17 nA
as drawn; a longer N5 (L 0.5) is worse (3.8 nA/row at ff, sky130's reverse
short-channel Vth). The pump/ripple sizing below was not changed.

**Ripple at the 1 nA design load (pump_ripple open point).** Measured with
`hold_loop.run(..., ILOAD="1n")` (short form, 30 us): 4.5 / 9.6, 10.2 / 10.5,
10.5 / 6.5 mV at tt, ss, ff (27 / 85 °C); but the window is too short at 27 °C
(EN duty 0 at ss 27 °C: the "ripple" there is the drift from the −0.30 V
preset, not a regulation cycle). With TSTOP = 60 us: 7.7 / 10.9, 6.7 / 8.5,
11.2 / 10.2 mV, and EN duty 1.0 at ff 85 °C, i.e. the pump is already at
capacity with 1 nA + the refresh burst (0.84 nA) + the detector's ≈ 5 fC per
sample. A smaller charge per edge (C_fly side 1.4 um instead of 1.8) cuts the
ripple (3.6-9.7 mV at 60 us) but leaves EN at 1 in every corner and the level
at −0.280…−0.288 V (hold_level fails): less charge per edge has to come with
more edges per period (a faster, EN-gated pump clock or a second pump phase
on another ring node), which changes hold_osc's ports and was not done.

## 13. Refresh timer (issue 6) [refresh_interval]

The timer (`umtile/periph/refresh_timer.py`) holds one dummy cell, the array's
cell with the same parameters, written with the array and held as the worst
'1' is (write word line at −0.30 V, write bit line low). It leaks through the
same junction and channel at the same temperature and corner, so its droop
rate is the array cell's: with a junction-limited, nearly constant leakage
current the storage node falls linearly from V1 ≈ 1.15 V (85 °C, measured)
and the request comes at

    t_req / t_ret = (V1 − V_trip) / (V1 − V_MIN) = (1.15 − 0.89) / (1.15 − 0.60) ≈ 0.47.

V_trip is where the dummy's read stack (read device 0.84/0.15 in series with
the storage device 0.84/0.94, gate at V_trip) carries the current of the
ratioed load pfet (0.42/0.8, gate at 0 V during EVAL). Both are in saturation
near the trip; the stack's current rises as (V_trip − Vth_n)² and the load's is
fixed by the pfet, so V_trip moves with Vth_n − (pfet strength): the sf/fs
corners set its spread (measured 0.83 / 0.96 V at sf / fs, 0.89 V at tt), and
the margin against V_MIN + 0.15 V holds at all of them. Current flows only in
the sample: `benches/refresh/trip.sp` measures at most 355 fC per sample from
VDD (ff, 85 °C, dummy above the trip, precharge and latch included; 75–310 fC
elsewhere). Sampled every oscillator period (5–8 µs) that would be 71 nA, too
much for the standby row; sampled every 16 periods (80–130 µs, ≤ 2.6 % of the
shortest 85 °C request of 5 ms) it is ≤ 4.4 nA. The divider is the bank's
(issue 6, not drawn yet).

The thesis accelerates its monitor cells (plate floating, C/20) to see its
"bad" cells, which leak 40× the normal ones. The sky130 models hold no such
tail and no mismatch on junction leakage; the guard here is the trip level,
and the spec row keeps 20 % above the measured ratio for what the models do
not show. Measured (`python -m umtile.periph.refresh_timer --form long`):
ratio 0.31–0.53 over tt/ss/ff and 27–105 °C, 0.53 at the Monte Carlo's
mean − 3σ trip level (σ 9.4 mV, N = 40); the request follows the retention
over two and a half decades (docs/refresh_interval.png).

## 14. WWL driver: N5's gate level-shifted to VNEG in hold (issue 5) [device_stress, hold_level, pump_ripple]

**Why.** In §11's driver the step-1 nfet N5 (M → VSS, body PWISO) had its
gate WDX at 0 V in hold while its source M sat at VNEG: V_GS = +0.3 V, a
VSS → VNEG leak of 0.2-2.2 nA per row at 85 °C, 10× what the pump delivers
(§12). The fix keeps N5 and moves its gate: WDX goes to VNEG in hold, so N5
sits at V_GS = 0 and no nfet whose gate is above VNEG joins a 0 V node to VNEG.

**Level shift.** `umtile/periph/wwl_driver.py`:

    HOLD -[inv mnr/mpr]- WDR -[mxw, gate VDD]- WDX1 -[P_w: pfet, gate HOLDX, body WDX1]- WDX
    WDX -[N_a: nfet, gate HOLDX, body PWISO]- VNEG

* Hold: HOLDX high (creep level 1.52-1.61 V, see below), WDX1 = 0 V through
  mxw. N_a is on and takes WDX to VNEG; P_w is off with V_GS = HOLDX − WDX1
  ≥ +1.5 V (a pfet with its gate well above its source: off whatever its
  drain does), so the only paths from 0 V into VNEG are P_w's off channel and
  junctions, and N5's channel at V_GS = 0.
* Release/write: HOLDX = 0 (N_a off, V_GS = +0.3 V from its VNEG source, a
  transient load like N4's), WDX1 = VDD − Vth(body) and P_w (gate 0 V) passes
  it to WDX. P_w is L = 0.15 (|Vtp| 0.4-0.6 V, device report): at ss 27 °C
  WDX1 reaches only ≈ 0.9 V in the first nanosecond, so an L = 0.25 pfet
  (|Vtp| 0.8 V) would barely conduct; W = 1.5 um.
* Sequencing. P_w's gate over its nwell is in accumulation in hold: about
  2 fF of gate-body capacitance between HOLDX and WDX1. Two first tries
  failed the stress check on it: with WDX1 rising straight from WD while
  HOLDX still floated at its creep level (mxh cut off), HOLDX was kicked to
  2.07 V over VNEG (N4's gate-source, ff 85 °C); with HOLDX falling fast
  while WDX1 sat at 0 V, WDX1 was kicked to −0.18 V (mxw's gate-source
  1.98 V). Hence WDR = NOT HOLD (WDX1 rises one gate after HOLD falls, when
  mxh already drives HOLDX down) and mxh at L = 0.5 (HOLDX falls in a few
  hundred ps, WDX1 stays above −0.07 V).
* Step 2 (WD falls): WDR and WDX1 fall, P_w takes WDX down to about |Vtp|,
  HOLDX rises, N_a takes WDX to VNEG while N4 pulls M to VNEG. N5 is still
  partly on while N4 turns on: the charge from VNEG per access (release to
  settled hold, `qneg_fc` of benches/wwl_driver/tran.sp) is 8.9-10.2 fC on the
  schematic (16 cells) and 28-33 fC on the extracted driver and cells, against
  8.6-10.4 / 18.5-46.7 fC for §11's driver: the level shift does not add to it.
  The loop bench models a refresh as 4.2 fC (§6's WWL charge only), so its
  refresh step is 2-7× optimistic; at one row per (interval / 16) this is a
  ripple term (30 fC / 3 pF = 10 mV per event), not a mean-load term.

**Stress** (worst pair of every device; all in 1.98 V):

| state | pair | level |
|---|---|---|
| hold, DC | N4, N_a gate-source; P_w gate-drain (HOLDX − VNEG) | 1.52-1.61 + 0.30 = 1.82-1.91 V |
| hold, DC | P_w gate-body (HOLDX − WDX1) | ≤ 1.61 V |
| release held, DC | N_a drain-source, N5 gate-body (WDX − VNEG) | 1.61-1.66 V (`stress_rel`) |
| transients, 50 ps edges, schematic | worst device | 1.869-1.892 V |
| transients, 20 ps edges, ss/ff | worst device (mxh) | 1.906-1.922 V |
| transients, extracted (tt/ss/ff 27 °C) | worst device | 1.892 / 1.932 / 1.901 V |

WDX's DC level in a long release (1.31-1.36 V) is lower than HOLDX's creep
level because WDX1's nwell junction leaks against mxw's subthreshold
current; with §11's driver the same node crept to 1.52-1.68 V, N5 gate-body
up to 1.98 V at ff 27 °C (the `no_shift` variant's static bench).

Commands: `python -m umtile.periph.wwl_driver` (schematic, tt/ss/ff,
27/85 °C: timing, hold current, stress); stress with 20 ps edges and the
planted faults in tests/test_wwl_driver.py; extracted:
`python -m umtile.periph.wwl_driver --extracted`.

**Timing.** Delay SEL → WWL 166-213 ps, rise 115-147 ps, step-1 fall
273-651 ps (schematic, tt/ss/ff 27/85 °C; §11's driver: delay 167-236 ps,
fall 281-967 ps).
New constraint: N5 must clamp M before WWL rises. At ss 27 °C WDX reaches
0.6 V 0.55 ns and M is within 50 mV of 0 V 0.72 ns after WD's edge, WWL
starts 0.16 ns after SEL's: WD must lead SEL by ≥ 0.6 ns (the bench gives
1 ns).

**Hold current per row from VNEG** (static bench, operating point, 16
cells on the row, `hold_loop.bank_load` reads it):

| corner | 27 °C | 85 °C | §11's driver (`no_shift`), 27 / 85 °C |
|---|---|---|---|
| tt | 0.00008 nA | 0.0065 nA | 0.098 / 0.95 nA |
| ss | 0.00003 nA | 0.0044 nA | 0.024 / 0.32 nA |
| ff | 0.0004 nA | 0.0148 nA | 0.39 / 2.70 nA |

Bank (16 rows) at 85 °C: 0.10 / 0.07 / 0.24 nA at tt/ss/ff, 70-180× less
than before, now under §6's 1 nA design load. (§12's probe with N5's gate
simply tied to VNEG gave 0.02-0.04 nA per row with the earlier 2 × 0.5 um
N4/N5; the single 1.0 um fingers leak less.) The static bench now runs at
reltol 1e-4: at 1e-6 ngspice's operating point did not converge at 27 °C
with the new sizes (the creep levels hang on fA currents; abstol stays
1e-16 A, gmin 1e-15).

**Layout.** Same row tiles, same single DNW region: N_a joins N4 and N5 in
PWISO (iso tile 10.1 → 11.0 um); P_w sits in its own nwell (net WDX1) in
the logic tile beside mxw, their sources joined on li1; every device of the
logic tile and N4/N5 became one finger of the same total width (N3 3 ×
1.34 um, P1/P2 3 × 1.5 um, the MOS caps 1.4 × 0.72 um), and the row now
holds 8 met2 tracks (0.40 um pitch from 0.23 um; WWL jogs on met1 to the
array's WWL height). Track neighbours are chosen against coupling seen on
the extracted view: with HOLD next to WD, WD's fall kicked HOLD to
−0.17 V (mph 1.97 V at ss); with WDR next to HOLD, HOLD's fall kicked WDR
(mxw 2.1 V). Column: 53.47 × 57.26 um for 16 rows with its ring (was
53.52 × 57.26 um).

**The loop with the bank's real load** (`python -m umtile.periph.hold_loop`,
short form: 30 us from −0.30 V, load = 16 × the per-row current above):

| corner | T | load (nA) | hold (V) | deepest (V) | ripple (mV) | EN duty | loop I (nA) |
|---|---|---|---|---|---|---|---|
| tt | 27 | 0.001 | −0.2898 | −0.2952 | 5.5 | 0.09 | 57 |
| tt | 85 | 0.10 | −0.2945 | −0.3009 | 6.4 | 0.16 | 84 |
| ss | 27 | 0.000 | −0.3019 | −0.3074 | 5.5 | 0.00 | 42 |
| ss | 85 | 0.07 | −0.2953 | −0.3009 | 5.7 | 0.00 | 57 |
| ff | 27 | 0.006 | −0.2955 | −0.3010 | 5.4 | 0.00 | 62 |
| ff | 85 | 0.24 | −0.3056 | −0.3141 | 8.5 | 1.00 | 124 |

hold_level (≤ −0.285 V) is met everywhere, where §12 had −0.191 / −0.276 /
+0.012 V at 85 °C. But an EN duty of 0 or 1 means the window holds no
regulation cycle, so the same runs at 60 us (`hold_loop.run("short",
TSTOP="60u")`):

| corner | T | hold (V) | deepest (V) | ripple (mV) | EN duty | loop I (nA) |
|---|---|---|---|---|---|---|
| tt | 27 | −0.2875 | −0.2980 | 10.4 | 0.42 | 58 |
| tt | 85 | −0.2923 | −0.2994 | 7.0 | 0.30 | 84 |
| ss | 27 | −0.2913 | −0.3020 | 10.7 | 0.00 | 42 |
| ss | 85 | −0.2893 | −0.2958 | 6.5 | 0.30 | 67 |
| ff | 27 | −0.2879 | −0.2997 | 11.8 | 0.40 | 74 |
| ff | 85 | −0.3130 | −0.3290 | 16.0 | 1.00 | 124 |

With the load now below the 1 nA the pump was sized for, hold_level holds,
but pump_ripple fails at tt/ff 27 °C (two pump transfers per sample on
3 pF plus the refresh step, §12's figures at 1 nA) and at ss 27 °C (the
drift from the −0.30 V preset, no cycle yet). At ff 85 °C the pump is never
turned off: VNEG goes past the detector's trip (−0.287 … −0.291 V measured
in §12) and keeps drifting (−0.329 V at 60 us, on the −0.33 V bound of
test_pump), so the detector/latch in the loop does not see the level it
saw on its own bench; that is a detector question, not a load one, and was
not resolved here. What the ff 85 °C run shows (v(INL), v(INR) at each
sample, benches/pump/loop.sp with wrdata): the sampled inputs' common mode
climbs from about 0.25 V (5 us) to 0.45-0.49 V (29 us), and from the 14 us
sample on INR sits 35-43 mV above INL, so the latch keeps EN = 1 although
VNEG is at −0.31 V; the sampling nodes appear to charge up between samples
(5 us apart) at ff 85 °C (not verified further). The ripple options of §12 (faster sample, a second pump
phase, smaller charge per edge with more edges) were not tried in this
session, and the per-access charge measured above (9-33 fC against the
bench's 4.2 fC refresh) makes the refresh step larger than modelled. The
long form (300 us from 0 V) runs longer than the harness's 900 s per job
and did not complete (`python -m umtile.periph.hold_loop --form long`:
six timeouts).

### 14.1 Why the detector did not release EN at ff 85 °C, and the fix (issue 5)

**Cause** (ff 85 °C, 60 us, v(B), v(GB), v(GC), v(INL), v(INR) written from
benches/pump/loop.sp). Not the load and not the latch's common mode (the
0.45-0.49 V common mode seen before is the StrongARM's kickback after the
decision). The sample itself was short: in reset GB sits at only +0.2…+0.4 V
and GC, SCP's gate, decays through its one-diode clamp to +0.19 V above VSS,
so the lvt pfet SCP (B → VSS) is not off by much at ff 85 °C. While SB is on
it wins (B within 0.1 mV of VNEG); when DEB falls GB drops at once (SB off)
but SA still holds INL at 0 V until DEB is below ≈ 0.4 V (DEB's edge is
≈ 0.4 us, starved): in that interval SCP's leakage pulls B from −0.326 V to
≈ −0.23 V, so INL samples ≈ 0.23 V where 0.27 V was due, INL < INR, EN stays
1 and VNEG drifts on (−0.329 V at 60 us).

**Fix tried** (`umtile/periph/level_detector.py`, constants `KC_STACK`, `M_SCI`; **not adopted**: both stay at 1 on main, see the Monte Carlo below):
* GC's clamp is two diode-connected nfets in series (`KC_STACK = 2`): SCP's
  off level in reset rises to 0.8 V at tt 27 °C (several hundred mV more of
  off drive at ff 85 °C). GB's clamp is unchanged.
* With that higher off level GC must travel further to turn SCP on, and the
  SC → SCB inverter (one copy of I_ref into the 2 um coupling MIM, ≈ 2 us
  for the full swing) was too slow: at tt 27 °C B was still at −0.17 V when
  CKB fell, and EN stuck at 1 the other way. The inverter now has
  `M_SCI = 6` copies of I_ref.
* Worst device pair on the loop bench rises from 0.86 V to 1.46-1.60 V
  (GC's higher swing against B / VNEG), inside 1.98 V.

**Loop, bank load, 60 us** (`hold_loop.run("short", TSTOP="60u")` per
corner, load from `bank_load` at 85 °C, 0.001-0.006 nA at 27 °C):

| corner | T | hold (V) | deepest (V) | ripple (mV) | EN duty | loop I (nA) | stress (V) |
|---|---|---|---|---|---|---|---|
| tt | 27 | −0.2884 | −0.2989 | 10.4 | 0.47 | 61 | 1.57 |
| tt | 85 | −0.2887 | −0.2955 | 6.8 | 0.19 | 82 | 1.52 |
| ss | 27 | −0.2879 | −0.2970 | 9.1 | 0.46 | 47 | 1.60 |
| ss | 85 | −0.2892 | −0.2956 | 6.4 | 0.28 | 68 | 1.57 |
| ff | 27 | −0.2898 | −0.2972 | 7.5 | 0.20 | 72 | 1.52 |
| ff | 85 | −0.2885 | −0.3002 | 11.7 | 0.33 | 112 | 1.47 |

The loop regulates at all six points (EN duty 0.19-0.47); hold_level is met
by 3-5 mV. pump_ripple still fails at tt 27 °C (10.4 mV) and ff 85 °C
(11.7 mV). Detector bench after the change (`tests/test_level_detector.py`,
tt/ss/ff 85 °C): trip_up −0.287 V, trip_dn −0.291 V at ss, as before.
Not done in this session: the ripple options of §12 (smaller charge per edge
with more pump edges, faster sample — both need osc.py), the layout of the
changed detector (hold_layout.py reads the netlist text: two more nfets and
the inverter's extra copies; its sign-off was not re-run here).

**Why it is not adopted.** The detector's fixed-seed Monte Carlo with the fix
(tt_mm, 85 °C, seeds 1-4, `tests/test_level_detector.py`) gave trip_up
−0.312 / −0.308 / −0.296 / −0.276 V (σ ≈ 16 mV, against −0.284 / −0.272 /
−0.280 / −0.284 V without it): one seed is shallower than the −0.285 V
hold_level limit, and `test_monte_carlo_trip_spread` (σ < 6 mV) fails. Why the
mismatch moves the trip this much with the higher GC swing was not found. The
loop bench with the fix also needs a 60 us window (twice the short form's)
to see regulation cycles. On main the detector is as drawn and signed off
(KC_STACK = M_SCI = 1, netlist unchanged), so the ff 85 °C point still keeps
the pump on; the figures above are the lead for the next change.

## 15. Layouts of the pump, oscillator and level detector (issue 5) [hold_level, pump_ripple]

Built by `umtile/periph/hold_layout.py` from the three netlists' own text
(`pump.netlist()`, `osc.netlist()`, `level_detector.netlist()`): every MOS
line becomes one `Mos` of m fingers, every MIM line one cap_mim_m3_1 of its
w × l, so a re-tuned constant (C_fly, C_res, M_DRV, ...) flows into the
layout and the LVS reference is that same text. Rows are the row decoder's
slot rows (each device with its own tap, met1 stubs to met2 tracks, met1
spines on the left for ports and nets used in more than one row, a spine only
over the rows of its net); nfets whose body is not VSS go into one isolated
p-well inside one deep n-well (ring tied to VSS; pump: PW, detector: VNEG);
pfets whose body is VSS (pump clamps, detector SCP) get their own row and
nwell; lvt devices get lvtn. Commands: `python -m umtile.periph.hold_layout`
(GDS + netlists, MIM cover), `--extracted` (loop bench on the extracted
blocks, saved as view 'extracted'), `--extracted --only`, `--osc-period`.

Sign-off (tests/test_pump_layout.py, test_hold_osc_layout.py,
test_level_detector_layout.py, test_hold_loop_layout.py): Magic drc(full) 0,
KLayout sky130A_mr.drc (feol, beol, offgrid) 0, netgen unique match with pins
for hold_pump, hold_osc, hold_det and the loop block hold_loop_blk
(hierarchical: the three cells and the shared spines). Planted faults: the
pump's DNW removed → PW and VSS merge, LVS fails; the same for the detector
(VNEG and VSS merge).

Areas (bounding boxes, measured on the generated cells):

| cell | W × H (um) | area (um²) | note |
|---|---|---|---|
| hold_pump, devices and wiring | 23.7 × 19.5 | 461 | 6 devices, DNW ring 23.7 × 7.9; flying caps over its two rows |
| hold_pump with C_res | 60.8 × 58.1 | 3530 | the 38.98 um bottom plate sits where the oscillator goes |
| hold_osc | 69.6 × 98.8 | 6876 | 87 device lines (137 fingers); 16 bias pfets of L 15 um take 7 rows |
| hold_det | 63.8 × 46.0 | 2936 | 34 device lines, 14 unit/gate MIMs over its rows, DNW ring 24 × 7.9 |
| hold_loop_blk | 72.0 × 168.7 | 12153 | pump at the bottom, oscillator, detector on top |

The loop block as drawn is larger than the whole bank of section 19
(108.4 × 79.2 um = 8589 um²) and does not fit the corner the bank keeps for
it (about 51 × 22 um, `umtile.bank.hold_loop_block`): the 1500 um² reservoir
alone exceeds that corner, and the oscillator's slot rows (16 bias pfets of
L 15 um, 29 spines) take 6876 um². The block is therefore not placed in the
bank; a denser oscillator (below) and the reservoir over the row drivers, as
section 12 planned, are what would make it fit.

Picture: docs/hold_loop_layout.png (the loop block, pump at the bottom, the
reservoir over the oscillator's bias rows, the detector with its DNW ring on
top). MIM over logic (`mim_over_logic`: fraction of each capm over diffusion,
tap, poly or li1 grown by 0.5 um, and over those or met1/met2): the
reservoir C_res (38.7 × 38.7 um) lands on the VNEG and VSS spines just
above the pump's rows and stands over the oscillator's first rows (the bias
pfets and their wiring), 43 % over devices, 69 % over devices or wiring;
no cap of the oscillator or detector lies within 1.2 um (capm.2b_a) of its
plate. Small caps: 10 of the 14 detector MIMs, the oscillator's ring MIM
and one pump flying cap stand over devices (76–100 %); three detector unit
caps stand over met1/met2 wiring only (0 % over devices, 100 % over wiring),
and one detector unit cap and the other pump flying cap found no free
landing columns there and stand mostly on the widened end of their row
(34 % and 19 % over wiring). Standing alone the pump's C_res is over empty
area: it is meant to be placed in the loop block only.

**Extracted view (tt 27 °C, short form, the bank load of hold_loop, 16 × the
WWL driver's hold current = 1.15 nA).** `python -m umtile.periph.hold_layout
--extracted` and `--extracted --only`:

| view | hold (V) | ripple (mV) | I(VDD) (nA) | EN duty |
|---|---|---|---|---|
| schematic | −0.2853 | 4.3 | 65 | 1.00 |
| all three extracted | −0.2684 | 10.3 | 120 | 1.00 |
| only the pump extracted | −0.2846 | 3.2 | 70 | 1.00 |
| only the oscillator extracted | −0.2828 | 7.5 | 111 | 0.30 |
| only the detector extracted | −0.3029 | 7.2 | 72 | 1.00 |

At ff 85 °C (34.8 nA load) both views saturate as section 12 says
(schematic +0.012 V, extracted +0.046 V, ripple 157 / 165 mV). With the 1 nA
design load instead (`run_extracted(iload='1n', save=False)`): extracted
−0.270 V (tt 27) and −0.254 V (ff 85) against −0.286 / −0.301 V on the
schematic. So the layout costs the loop 15–50 mV of level, and the cause is
the oscillator: `--osc-period` (benches/osc/osc_start.sp, started from 0 V
as the loop bench starts, period after 150 us) gives 7.13 us on the
schematic and 63.3 us on the extracted oscillator, with 19–42 fF of wiring
on each ring node (n0 23, n1 20, n2 24, n3 42, n4 19 fF) against the ~2 fF
per stage the starved ring was sized for; the coupling between consecutive
ring nodes (up to 9 fF, Miller-doubled) is the largest part. Sparser tracks
(0.8 um pitch), netlist-order rows (a gate's n and p side by side), spines
only over their rows and the gates with shared nets first took the ring
nodes from 24–60 fF (first drawing) to 19–42 fF; the engine
cannot go much further, because every multi-row net runs back to its spine
on the left of the block. The pump's own parasitics do not matter (only-pump
run within 1 mV of the schematic): its charge moves during the slow clock
edges, not by C_fly/(C_fly + C_par) alone.

The extracted oscillator also rests at its DC balance point (all five ring
nodes at 1.143 V) when a bench starts it from the operating point
(benches/osc/osc.sp): the schematic starts only from numerical noise. Both
views start from 0 V in the loop bench.

Open: a compact hand-placed ring (the five stages and their decode gates in
one abutted group, ring nodes on short li/met1) or a stronger bias for the
ring; until then hold_level and pump_ripple fail on the extracted view as
well as on the schematic with the bank load.

## 16. Read column layout (issue 6) [read_margin, sa_offset]

**What is drawn.** One read slice (RBL precharge/park + the StrongARM
amplifier, subckt `read_slice`) per gc3t column, at the column pitch read from
`GC3T().pitch()` (1.995 um), as a tall strip 1.995 × 81.0 um; 16 slices in a
row (odd columns mirrored like the array's), the write driver's end cap for
the six rails (VSS, VDD, SAE, VREF, PREB, PARK), one p-tap ring: 36.3 × 82.7 um
(`python -m umtile.periph.sense_amp --layout DIR`). RBL leaves each slice on
the array's RBL wire x and is carried over the ring to its outer edge. The
divider (Rtop 0.6 um + Rbot 72 um of res_xhigh_po 0.35 in 6 segments, pfet
2.0/0.25) is one flat cell, 12.5 × 17.4 um. Both: Magic drc(full) 0, KLayout
sky130A_mr (feol, beol, offgrid) 0, netgen unique match with pins and sizes.

**Why one pitch needs met3.** With vias on both metals the met2 track pitch is
0.40 um (0.26 via landing + 0.14 spacing), and the mirrored neighbour takes
half a spacing at each edge: four tracks fit 1.995 um (0.23, 0.655 = RBL,
1.065, 1.495; the last two 0.41/0.43 apart so a 0.28 via2 pad fits beside a
track). The slice has 12 per-column nets besides the rails (RBL, IP, IN, X, Y,
TS, SAD, SAEB, OUTP, OUTN, D, DB); a net holds a track from its first to its
last pin. A search over device orders (simulated annealing over the drawn
pin positions of `SlotRow`) found no order with fewer than 5 nets crossing
some point; OUTP and OUTN (six pins each, the longest spans) therefore run on
met3 above tracks 1 and 3 (0.34 wide, 0.86 apart, ≥ 0.96 from the mirrored
neighbour's), with only a via/via2 pad on met2 at each pin. The order used
keeps the input pair, the latch nfets and the X/Y resets side by side; the
order with also the isolation pfets and the latch pfets paired needs a fifth
track.

**Finger width and the offset.** A finger wider than 0.58 um takes a second
contact row, and its source bar comes within m1.4 of the tile edge (0.6) or its
gate bar within poly.2/npc.2 of the mirrored neighbour's (≥ 0.7), so every
device is drawn as fingers ≤ 0.58 um and the netlists carry one line per
finger. The kit's mismatch is per instance with narrow-width factors (§4:
A_VT/√(WL) × (1 + 0.064/L)(1 + 0.245/W)(1 + 0.056/WL)): a 0.58/0.7 finger has
σ_Vth = 3.356/√0.406 × 1.091 × 1.422 × 1.138 = 9.3 mV, seven in parallel
3.5 mV, the pair 5.0 mV, 3σ = 14.9 mV for the pair alone (the single W 4/L 0.5
device of the schematic design: 12.4 mV). Measured (offset bench, 8 points,
tt 85 °C, |mean| + 3σ): 0.5 × 8 / L 0.5: 28.3 mV; 0.6 × 7 / L 0.5: 25.9;
L 0.6: 23.6; L 0.7: 21.7; 0.5 × 8 / L 1.0: 19.3 (one W 4 device with the
fingered latch: 20.0, as designed before with one-device latch: 15.6). Drawn:
0.58 × 7, L 0.7. L 1.0 was rejected: the input gate (≈ 34 fF) hangs on the bit
line through the isolation pfet until SAE and on the shared reference through
the other; VREF had not settled (1.763 V) and the '0' line fell below it.

**Schematic as drawn** (fingered netlists; `python -m umtile.periph.sense_amp`,
short form, 8-point Monte Carlo): sa_offset 21.9 / 22.2 / 22.9 mV at ss / tt / ff
85 °C (limit 25); read_margin 3.5 (ss 27 °C, margin 77 mV, the weak '1':
dv1 100 mV) to 7.1 × the 3σ offset (limit 3). Both rows met.

**Extracted view** (`python -m umtile.periph.sense_amp --extracted`: Magic PEX
of a one-column row and of the divider, gc3t cells extracted, CW = 0; tt and
ss, 85 °C; offset Monte Carlo on the extracted slice, 8 points, searched over
±300 mV because the default ±80 mV saturates). Both rows **fail**:

| | tt 85 °C | ss 85 °C |
|---|---|---|
| offset mean / σ / \|mean\| + 3σ (mV) | −147.0 / 2.3 / 153.8 | −146.3 / 2.4 / 153.5 |
| '1' line below VDD (mV) | 492 | 468 |
| '0' line below VDD (mV; schematic: 131 above) | 105 | 209 |
| VREF (mV) | 1776 | 1775 |
| margin (mV) / ratio | −80.8 / −0.53 | −183.6 / −1.20 |
| D for the '0' | 0.007 V (right, by the offset) | 1.79 V (wrong) |

Two causes, separated by running the extracted slice with schematic cells
(`run_extracted(cells='schematic')`, tt / ss 85 °C: margin +42 / −34 mV, '0'
line 18 mV above / 60 mV below VDD, both reads right):
1. *Systematic offset of the slice* (−147 mV, σ 2.3 mV: the mismatch is
   small beside it). The one-pitch order keeps the pair, the latch nfets and
   the X/Y resets side by side but not the latch pfets, the isolation pfets or
   the output inverters, and OUTP/OUTN, X/Y run on different tracks: extracted
   X 7.1 fF / Y 9.7 fF, OUTP 19.2 / OUTN 17.2 fF, OUTP–X 1.45 fF against
   OUTN–Y 0.92 fF. A StrongARM needs mirror-symmetric wiring; in one pitch
   that takes a fifth track (none of the searched orders with the pfets
   paired as well fits four). Next step: draw the slice over two pitches
   (two slices stacked, no mux: eight free tracks) and mirror the halves.
2. *The bit line is not fully precharged*: the extracted slice adds 6.6 fF
   on IP and 6.1 fF on IN (gate bars, stubs, IP/IN tracks over seven
   fingers). RBL shares its precharge with IP through the isolation pfet
   (which conducts only once RBL is above its threshold); at the end of the
   1 ns precharge RBL is 1.723 V against 1.803 V on the schematic (tt 85 °C),
   and the '0' line, which on the schematic sits 0.11–0.16 V above VDD at
   the sense instant, sits near or below the 1.775 V reference; with the
   extracted cells it falls further (105–209 mV below VDD). A stronger
   precharge (W 2.0) lifts the lines but the larger PREB kick lifts the weak
   '1' too (ss 27 °C schematic: dv1 47 mV, margin 24 mV); the reference and
   the precharge of IP/IN have to be redesigned together with the extracted
   cell — open point.

The planted fault (m1 drawn 0.42 per finger against the table's 0.58) fails
LVS with property errors (tests/test_sense_amp_layout.py).

## 17. Bank assembly and floorplan (issue 6) [bank_area]

`umtile/bank` places the blocks that have layouts from one placement list and
writes the bank's GDS and netlist from it (`python -m umtile.bank`; picture
`docs/bank_layout.png`). Left to right: the row decoder (mirrored about x, so
that its 12 predecode tiles lie below the array instead of above it; its row
tile r faces array row 15 − r, and the netlist maps address r to row 15 − r),
the RWL driver column (tiles flipped row by row into the frame of the array
row they drive), 3.7 µm of gap (Magic nwell.7: 4.5 µm from the WWL column's
deep n-well to any other nwell), the WWL driver column with its DNW, 1 µm, the
array with its one ring; the write-driver row under the array. Word lines
cross the ring on met1 straps (WWL straight from the driver's edge; RWL on
met3 over the WWL column, down in the 1 µm gap), bit lines on met2 straps
from the write-driver row's top edge, SELB on met3 from the decoder to the RWL
drivers' inputs, VDD on two met3 buses. VSS is the substrate, tapped in every
block.

Measured (bounding boxes of the placed cells, the bank's from `Cell.bbox`):

| block | drawn bbox | §7 hand figure |
|---|---|---|
| gc3t array 16 × 16 with its ring | 34.40 × 54.46 = 1873 µm² | 924 µm² (cells only, 3.6 µm² each; drawn cell 6.50 µm², §9) |
| WWL driver column with DNW, its ring and substrate tap | 53.52 × 57.26 = 3064 µm² | 680 µm² |
| RWL driver column | 2.62 × 52.16 = 136 µm² | 300 µm² with the decoder |
| row decoder (16 row tiles + 12 predecode tiles at the row pitch) | 23.40 × 91.28 = 2136 µm² | (in the 300) |
| write-driver row | 33.78 × 22.88 = 773 µm² | 610 µm² with precharge and sense |
| sum of the blocks | 7983 µm² | 3389 µm² |
| **bank bounding box** | **120.67 × 93.31 = 11 259 µm²** | 4300 µm² (sum + 25 %) |

Against the 7500 µm² `bank_area` limit: the blocks alone (7983 µm²) are over it
before the sense-amp row and the hold loop are placed. The WWL column is 41 %
of the limit: its 16 driver rows are 18 devices in one line each (38.9 µm of
logic beside a 14.2 µm DNW region); the decoder is 28 % (its predecode tiles
stack 39 µm of column at the row pitch); the array is 25 % (the drawn cell is
1.8 × §7's). The 3277 µm² between the blocks is mostly one empty corner, under
the WWL column and left of the write-driver row (62.2 × 36.1 µm = 2244 µm²,
crossed only by the lower VDD bus on met3), and a 35.0 × 14.1 µm strip under the
write-driver row (493 µm²). The hold loop (pump, oscillator, detector, the
1000 µm² reservoir MIM over its logic) and a sense-amp row up to 14 µm tall fit
there without growing the bounding box, so the final bank may stay near
11 300 µm², 1.5 × the limit. Bringing it under 7500 needs the WWL driver folded
(two device lines per row pitch, or a shared pre-stage per row pair) and the
predecode placed beside the row tiles; the bank code places whatever the
blocks' `bbox` and pins are, so those changes need no change in it.

The bank_area point is written with `partial: true` and the list of what is
missing; `python -m umtile.spec check` prints it as `FAIL (partial)` (a partial
figure never passes: under the limit it would print `partial`).

Not in the bank yet: the sense-amp row, the hold loop, and the decoder's SEL
outputs to the WWL drivers' SEL inputs. The WWL column's SEL met2 track has
other tracks 0.40 µm above and below over its whole length (edge spacing
0.14 µm, exactly m2.2), so no via2 (0.20 µm, 0.04 µm met2 enclosure: 0.28 µm of
met2) lands on it, and the track does not reach the column's edge. The bank
searches for a landing (`via2_on_track`) and draws the met4 route as soon as
the column leaves room; until then SEL_r⟨k⟩ (decoder outputs) and WSEL_r⟨k⟩
(driver inputs) are separate bank ports.

Sign-off of the whole bank (hierarchical GDS, one core, `python -m umtile.bank`):
Magic drc(full) 0 in 6.1 s, KLayout sky130A_mr.drc (feol, beol, offgrid) 0 in
5.8 s, netgen LVS unique match with pins and properties in 21.1 s (every cell of
ours compared as a subcircuit; only the kit's devices are black boxes), Magic
extraction with capacitances 21.4 s (2216 devices, 9975 capacitors). A full-bank
Magic DRC is fast enough for CI; no split is needed.

### 17.1 SEL routes, the read row and the reference divider in the bank (issue 6)

**SEL.** The WWL column's SEL track is its row tile's top track (y = 3.03 µm
in the tile, 0.26 µm wide). Below it is SELB at 0.40 µm pitch (0.14 µm of
edge space, exactly m2.2); above it, across the row edge, is the *mirrored*
neighbour row's SEL track at 2 × (3.26 − 3.03) = 0.46 µm pitch (0.20 µm of
space). §17's search tried the 0.28 µm via2 pad centred and ±0.01 µm off the
track; centred or 0.01 µm towards SELB leaves 0.13 µm to SELB, and 0.01 µm the
other way still leaves 0.13 µm (pad bottom = track centre − 0.13). At
0.02 µm towards the row edge the pad spans track centre −0.12…+0.16: 0.14 µm to
SELB, 0.18 µm to the neighbour's SEL; the via2 (0.20 µm) keeps its 0.04 µm
met2 enclosure. So the column already has a landing and is not changed
(`umtile/periph/wwl_driver.py` untouched: its DRC/LVS/fault/stress sign-off
stands as it was; the extra 0.37 × 0.28 µm of met2 per row hangs off SEL
outside the column's netlist and couples only to SELB and to the neighbour's
SEL, the pairs §14 already has side by side). `via2_on_track` now also tries
±0.02 µm. The two landings of a mirrored row pair face each other across the
row edge (0.42 µm apart): their met3/met4 pads (0.72 µm wide) are staggered
1.5 µm in x (odd rows further in; at 0.95 µm they left 0.23 µm, under
m3.2/m4.2 0.30). The decoder's SEL_r⟨k⟩ now drives the WWL drivers' SEL; the
bank ports WSEL_r⟨k⟩ and SEL_r⟨k⟩ are gone.

**Read row.** The array's read bit lines end at its bottom edge and the
write-driver row carries them on met2 feed-throughs to its own bottom edge, so
the read row (`sense_amp.row` + its p-tap ring, as `write_row` builds it: 16
slices at the column pitch, RBL_c⟨k⟩ pins on its top edge at the array's RBL
x) goes under the write-driver row, 1.0 µm below it, with met2 straps straight
up; both rows' end caps carry VDD on met2 at the same x, joined by one met2
strap; VSS is the ring in the substrate. The read row is 36.34 × 84.52 µm with
its ring (the slices are long: 82.76 µm of core). The reference divider
(`ref_div_cell`) sits 2.0 µm left of the ring, its VDD pin level with core
y = 5 µm, below where the row's SAE and VSS rails start, so one met2 wire
from the left reaches the VDD rail crossing no other rail; VREF goes up on
met2 to the row's VREF pin height and across (PARK and PREB are short pins far
above). RBL_c⟨k⟩ and VREF are now internal; OUTP/OUTN/D/DB_c⟨k⟩, SAE, PREB,
PARK and ENB are bank ports.

Measured (`python -m umtile.bank --png docs/bank_layout.png --out build/bank`,
one core): Magic drc(full) 0 (11.5 s), KLayout feol/beol/offgrid 0 (10.7 s),
netgen LVS unique match, pins and properties (37.9 s), extraction 2928
devices, 13 475 capacitors (36.4 s).

| | §19 | now |
|---|---|---|
| bank bbox | 108.42 × 79.22 = 8 589 µm² | **108.37 × 164.74 = 17 853 µm²** |
| read row with ring | – | 36.34 × 84.52 = 3 072 µm² |
| reference divider | – | 12.52 × 17.43 = 218 µm² |
| empty corner (`Bank.corner()`) | 51.0 × 22.0 µm | 34.4 × 107.5 µm (left of the divider and the read row) |

The read row more than doubles the bank's height: 2.4 × the 7500 µm²
`bank_area` limit, and the point stays `partial` (the hold loop is still not
placed). §17's guess of a sense-amp row "up to 14 µm tall" under the
write-driver row does not hold for this read row: its slices are laid out
along the bit line (transposed slot rows), 82.8 µm long. Bringing the bank
back down needs the read row folded or placed beside the array (not tried);
the hold loop now has a 34 × 107 µm corner, larger than it needs.

## 18. Pattern test of the whole bank (issue 6) [no spec row; datasheet "Pattern test"]

`umtile/bank/pattern.py` with `benches/bank/pattern.sp`: the 16x16 bank as one
schematic subcircuit, `bank16x16` (256 gc3t cells, 16 WWL drivers with the
two-step pull-down to VNEG, 16 RWL drivers, a write and a read row decoder,
16 write drivers, 16 RBL precharges and sense amplifiers, the switched
reference divider — every block's own netlist), driven through write / hold /
read sequences at 85 °C. Every address is a 16-bit row. Patterns: all zeros,
all ones, checkerboard, its inverse (write every row, hold, read every row)
and a march — ⇑w0, hold, ⇑(r0, w1), hold, ⇓(r1, w0), hold, ⇑r0 — so every
cell is written, read back, written with its complement and read again,
each read one hold after its write, with the rows on both sides of the one
read holding the other value in turn. Every bit is sampled at the sense
strobe (a '1' above 0.8 VDD, a '0' below 0.2 VDD; anything between counts
wrong) and printed as a 16x16 map per read phase (X = wrong), with the
storage node of every read cell just before its read; the count is made
twice, in ngspice and in Python from the same samples, and must agree.

**Hold length: 10 ms**, the retention_hold limit. The refresh timer asks
for a refresh at 0.31–0.53 of the retention at 85 °C (§13), 5–7.5 ms over
tt/ss/ff; a cell written just after a refresh waits one full interval, so a
bank that reads every bit after 10 ms reads after any interval the timer
requests, and the hold is still below the leakiest corner's retention
(12.2 ms at ff, §3), so the test is not run where it must fail. The hold is
one transient segment with a 0.1 ms maximum step; the nanosecond edges
around it are resolved by the sources' breakpoints.

Timing (`Timing` in pattern.py, slots of 9 ns per write and 16 ns per read):
write — data and WD at the slot start (WD releases the hold), WEB low at
0.2 ns, WEN (write decoder → SEL → WWL) high from 1 ns for 4 ns (twice the
ss write-time limit), WEB high 1.5 ns and WD low 2 ns after WEN falls;
read — RBL out of park at 0.2 ns, precharge 0.3–1.3 ns, reference on, REN
(read decoder → SELB → RWL) at 1.4 ns, SAE 10 ns after RWL (the column
bench's TS), data sampled 1.8 ns later, then park.

What the bench simplifies, and why no failure mode is hidden by it:

* VNEG (and the isolated p-well) come from a source at −0.30 V and VWBL
  from a 1.5 V source: the pump, detector and their ripple are benched on
  their own (hold_level, pump_ripple, §12). The planted fault below shows
  how much the bank depends on that level.
* WD is one signal for all 16 WWL drivers: during each write every
  unselected word line steps from −0.30 V to 0 V for about 7 ns and back.
  That is pessimistic, never kinder than a per-row WD: the held cells see the
  0 V level (retention 0.09 ms at ff, §3) for 48 × 7 ns = 0.34 µs per march
  phase, 0.4 % of that retention, and the step couples the same charge
  into each storage node on the way down as on the way up.
* Two row decoders on one address (EN = WEN for the WWL drivers' SEL,
  EN = REN for the RWL drivers through SELB): the one decoder of the
  layout gives SEL and SELB of the same row together, and the read/write
  gating between it and the drivers is not drawn yet. The short form drives
  the rows' selects from the bench instead (the decoder is checked on all 16
  addresses by `benches/row_decoder/decode.sp` and, in the long form, here).
* Parallel fingers are one instance with m = the finger count
  (`merge_fingers`; the test checks that every device keeps its terminals,
  sizes and total count): the same circuit, 2083 device instances instead
  of 2755 for ngspice to evaluate (1747 instead of 2419 without the decoders).
* ngspice parses the deck in its HSPICE-compatible mode (`.spiceinit`:
  `set ngbehavior=hs`): the default mode expands the kit's device
  subcircuits in a time that grows with the square of their number
  (measured: 17 s for 256 cells, 53 s for 512, 140 s for the bank); the hs
  mode takes 5 s for the bank. Same library and models; **the same numbers
  where a device lies inside one of the kit's MOSFET bins, and at tt, sf and
  fs for every device; not at ss and ff for a device whose L or W is an edge
  two bins share** (L 0.18, 0.25, 0.5, 1, 2, 4, 8 µm; W 0.55, 1, 3, 5, 7 µm):
  ngspice gives it the other bin in the hs mode and the corner's per-bin
  parameters differ there (diode-connected at 1.8 V, 85 °C: 2/0.25 nfet
  +1.08 % at ss, −0.94 % at ff; 0.42/0.25 pfet +1.90 % at ss, −2.88 % at
  ff; tests/test_pattern.py `test_hspice_parsing_same_numbers_only_inside_model_bins`).
  The cell's devices are inside their bins (its write-time bench agrees to
  0.1 %); 256 of the bank's 485 MOSFET lines are on an edge (204 of them
  the 0.25 µm pfets). On the bank's deck (issue 15's case: ss, rows 2, 7,
  9, 12, zeros / ones / checker) the two modes read the same bits (0 of 64
  wrong each), the bit-line margins within 1.1 mV ('0' min +35.2 / +35.4,
  +33.5 / +32.4 mV hs / default). The control timer's benches (section 24)
  and the standby bench run in the same mode: their ss and ff figures carry
  the same bin-edge difference (not measured there).
* The initial transient solution comes from gmin stepping
  (`.option noopiter`), not from Newton started at the storage nodes'
  `.ic` values: the kit's `res_xhigh_po` body resistance is
  rbody·(1 − bp2 + bp2·√(1 + (bq2·|V|·Efac)²)) with bp2 = −0.1228, zero at
  20 V across the divider's 0.6 µm body and 679 V across its 72 µm body and
  negative beyond, so the reference divider has a second DC root with both
  bodies negative. At ss on rows 2, 7, 9, 12 the hs mode's Newton reached it
  (VREF −2713.87 V, the amplifiers' reference inputs −355.8 V, from the
  first time point); the default mode, steered there by a `.nodeset`,
  converges to the same −2713.87 V, so it is a root of the same equations,
  not a different parse. With gmin stepping both modes start at VREF =
  5.13 µV (divider off) and read every bit right; the initial solution costs
  6 s more a deck. The standby bench (`benches/bank/standby.sp`, an
  operating point of the same bank) takes its operating point the same way:
  measured with and without, the same bank currents at tt / ss / ff,
  schematic and extracted (ibank 4.156 / 2.334 / 11.03 → 11.02 nA schematic),
  and with the divider left on (ENBL = 0) 3351 / 3348 / 3360 nA either way.
* The bench refuses what the circuit cannot produce
  (`umtile.bank.pattern.invalid_solution`): at every strobe the reference
  within VSS … VDD, the read bit lines, D and DB within 0.5 V of VSS … VDD,
  the storage node within 0.5 V of the hold level … VDD (a junction to its
  well clamps a diffusion before that). A run outside is an INVALID
  SOLUTION: not judged, no PASS, exit 2. A bit reads right only when both
  amplifier outputs do (D and DB), and every run must read a '1' and a '0'
  right on every column: zeros and ones runs start with the missing value
  written to their first row and read back at once (bit line on the right
  side of VREF). Before this the all-zeros run passed on the −2714 V
  solution, its 64 '0's 'read' against a reference 2.7 kV below the bit
  lines.
* Found with it: a '0' written over a '1' and read back in the very next
  slot reads as a '1' at ss, tt and ff (bit line +23.6 / +24.3 / +32.5 mV
  above VREF at SAE), right 1 µs later at ss (+25.5 mV) — the pattern test
  never reads a row right after writing it, so it does not cover this.
* Bit-line wires: 5 fF of met2 on every WBL and RBL (bench load, as the
  column benches); 0 for an extracted netlist that carries its wires.
* Short form (CI): tt and ff at 85 °C, one sequence — ⇑w(checkerboard),
  hold, ⇑(r checkerboard, w inverse), hold, ⇑r inverse — on rows 0, 5, 10
  and 15 (addresses 0000, 0101, 1010, 1111: every address bit at 0 and at 1),
  the whole bank present. The twelve rows it does not touch start with a
  full '1' (1.2 V) in every cell: the worst neighbours for reading a '0'
  (their read stacks leak into the RBL, as in the column bench). Every
  address is run by the long form (`make bank`: tt, ss, ff, five patterns,
  all 16 rows, with the decoders).
* Not covered here: 27 °C (the read's weakest '1' is at the slow-nfet corners
  at 27 °C: the column bench at V_min covers it), sf/fs, mismatch, and the
  extracted view (below).

**Extracted view.** `python -m umtile.bank.pattern --netlist F --view
extracted` runs the same bench on any netlist that defines `bank16x16`
with the ports of `PORTS` (with the decoders; `PORTS_NODEC` without):
CW is then 0, the storage-node samples are dropped (their names are the
extractor's), points go to the 'extracted' view. The bank assembly of issue 6
(another branch) does not carry the sense-amplifier row yet and names its
ports differently (per-row WD_r<k>, one decoder); a wrapper subcircuit mapping
its extracted netlist plus the schematic sense-amplifier row onto `PORTS` is
what is left to do.

Measured (schematic, 85 °C, hold 10 ms at −0.30 V):

| run | corners | bits read | wrong | lowest '1' / highest '0' storage node at its read |
|---|---|---|---|---|
| long form (`python -m umtile.bank.pattern --form long`): zeros, ones, checkerboard, inverse, march; all 16 rows; decoders | tt / ss / ff | 3 × 1792 = 5376 | **0** | tt 0.823 / 0.000 V, ss 0.771 / 0.000 V, ff 0.763 / 0.002 V |
| short form (`--form short`, tests/test_pattern.py): checkerboard march on rows 0, 5, 10, 15, other rows at '1' | tt / ff | 2 × 128 | **0** | tt 0.822 V, ff 0.763 V / < 0.2 mV |

The lowest '1' after the hold is 0.16 V above the read's V_min (0.60 V) at
ff, in line with §3's droop (1.21 V written, 12.2 ms to 0.60 V at ff). The
march's '1' is the lowest of all patterns: its reads of '1' come after a
hold plus the other rows' operations.

**Planted fault: hold level at ground** (VNEG = PWISO = 0 V, tt; the test's
fixture): row 0 written with '1's and read after 0.05 ms reads right (storage
nodes 1.128 V); written again and read after the 10 ms hold, **16 of 16 bits
read wrong**, storage nodes at 0.000 V (retention at 0 V is 0.41 ms at tt,
§3). The per-bit map shows the row as `XXXXXXXXXXXXXXXX`.

Cost, one core (taskset), ngspice 45: the long form 4044 s (15 runs: 160–290 s
for a write-all/read-all pattern, 485–575 s for the march; about 5 s per
operation for ~2080 device instances and about 15 s of loading and parsing per
run); the short form 97–99 s per corner; tests/test_pattern.py with tests/test_datasheet.py
256 s (short form 197 s, fault 41 s, parse-mode check 18 s).

## 19. Bank floorplan after the compact row decoder (issue 6) [bank_area]

Update of §17's numbers. The row decoder (`umtile/periph/row_decoder.py`) was
23.40 × 91.28 µm: 16 row tiles and 12 predecode tiles stacked at the gc3t row
pitch, the predecode reaching 39 µm below the array and setting the bank's
height. It is now drawn in two parts from the same gate table (the same 168
devices; only the spine-driving inverters are larger, see the delay below):

* **Row part**: 16 tiles at the row pitch read from `GC3T().pitch()[1]`
  (3.26 µm), rows 0..15 from the cell's origin up, 52.16 µm = the array's 16
  rows and level with them (tile r drives bank row r; the decoder is no longer
  mirrored). A row tile has two met1 spines (VSS, VDD) instead of 23: the eight
  predecoded lines PL0..3 / PH0..3 run on met3 over the devices (0.34 µm wide
  at 0.64 µm pitch, 5.1 µm of the tile), each tile reaching its two lines with
  a via2 on its bottom and top met2 tracks (the via2's 0.28 µm met2 pad on a
  0.26 µm track bulges by 0.01 µm towards the tile edge, keeping the 0.14 µm
  m2.2 to the next track: the landing the WWL column's SEL track lacks, §17).
  One body tap per run of a device kind (the NAND2 + inverter's three nfets
  share one p-tap, its three pfets one n-tap; a run is at most 6 devices,
  under 9 µm, inside any latch-up distance). **11.16 µm** wide, from 23.40.
* **Predecode block**: 7 tiles of at most 12 devices under row 0 (0.30 µm gap,
  VSS/VDD spines continued across it, the nwells joined over it): NAND3 +
  inverter of PL_m with the two inverters of A_m, or two NAND2 + inverter of
  PH_n, or the A2/A3 buffers. Each tile is the row pitch plus as many track
  pitches as its nets need (3.26 or 3.66 µm: 9 met2 tracks for the 12-device
  tiles), 24.42 µm in all, so it ends at y = −24.72 µm, above the write-driver
  row's bottom (−25.03 µm): it adds no height. Its pfets come first, next to
  the spines, so the predecode's nwells stay ≥ 4.5 µm (Magic nwell.7) from the
  WWL column's deep n-well. The top tile (beside the WWL column's DNW ring,
  which reaches down to y = −3.07 µm) holds 8 devices and is 17.41 µm wide;
  the others 22.71 µm.

Measured (`python -m umtile.bank --png docs/bank_layout.png`; bounding boxes
from `Cell.bbox`):

| | §17 | now |
|---|---|---|
| row decoder bbox | 23.40 × 91.28 = 2136 µm² | 22.40 × 76.88 = 1722 µm² (L-shaped: rows 11.16 × 52.16 = 582 µm², predecode tiles 503 µm²) |
| bank width | 120.67 µm | 108.42 µm |
| bank height | 93.31 µm (set by the decoder) | 79.22 µm (WWL column's ring top to write-driver row's bottom) |
| **bank bounding box** | **11 259 µm²** | **108.42 × 79.22 = 8 589 µm²** (−24 %) |
| empty corner under the WWL column (`Bank.corner()`) | 62.2 × 36.1 µm | 51.0 × 22.0 = 1120 µm² |

The bank is still 1.15 × the 7500 µm² limit: the point stays `partial: true`
(`FAIL (partial)`; the sense-amp row, the hold loop and the SEL routes are
missing). Its height is now the WWL column (57.26 µm with its ring) over the
write-driver row (22.88 µm); of its width, 53.5 µm is the WWL column, 34.4 µm
the array, 11.2 µm the decoder rows and 9.4 µm the RWL column and the gaps
(2.0 µm for the SEL/SELB stacks, 3.7 µm of nwell.7 before the DNW, 1.0 µm
before the ring). The hold loop's corner (x from the predecode's right edge
to the write-driver row, y from the bank's bottom to the WWL column's bottom)
is 51.0 × 22.0 µm: the 1000 µm² reservoir MIM over its logic fills it nearly
whole; a sense-amp row under the write-driver row lowers the bank's bottom
and deepens the corner by its height. Under 7500 µm² now needs the WWL column
narrower (§17).

Delay. The decoder's predecoded lines are long (from their predecode tile up
to row 15, up to 77 µm). With them as met1 spines at 0.40 µm pitch (the first
version of this layout, and §17's column) Magic extraction gave 35–41 fF per
PL/PH line (up to 45 fF in §17's column), and with the former 0.42/0.42 µm inverters driving them the
extracted decode at tt 85 °C took 2.51 ns (2.92 ns for §17's column, same
netlist), 4 × the schematic's 0.62 ns (decode bench with TS = 6 ns on each
extracted column, worst of the four A → SEL/SELB delays). On met3 at 0.64 µm
pitch the lines carry 18–25 fF (AB/AT spines 15–19 fF, EN 28 fF), and the
inverters that drive lines and spines (A buffers, PL/PH) are now 0.84/1.68 µm
(`wn_pre`, `wp_pre`; pfet L = 0.25 µm), in the same tiles:

| A → SEL / SELB worst (ps) | tt 85 °C | ss 85 °C | worst of 5 corners × 27/85 °C |
|---|---|---|---|
| schematic (`python -m umtile.periph.row_decoder [--form long]`) | 453 | 533 | 542 (ss 27 °C) |
| extracted column (`python -m umtile.periph.row_decoder [--form long] --extracted`) | 974 | 1148 | 1167 (ss 27 °C) |

The extracted walk samples each address at 90 % of a 2.4 ns slot (the
schematic bench's 1.2 ns slot samples about when the extracted decode
settles); 16/16 addresses decode on both views at every corner (tt, ss, ff,
sf, fs as the project names them, 27 and 85 °C). The remaining wire load is
mostly the 16 rows' gate and crossing capacitance on each line; a faster
decode would need fewer rows per line (a third predecode level) rather than
more drive.

## 20. Gate-received level detector and the loop (issue 5) [hold_level, pump_ripple, standby_current, device_stress]

**Why a new detector.** The capacitive detector of §12 sampled −VNEG on
unit MIMs: about 5 fC taken from VNEG per sample, a trip 11-13 mV shallower
than its ratio, and at ff 85 °C SCP's leakage (§14.1) kept EN at 1. The brief
asks for a bias-level detector with a res_xhigh_po divider; §12's objection
to one (a divider from VDD to VNEG pushes its own current into VNEG) does
not hold if VNEG only reaches a gate (the thesis' gate-received detector,
read for the idea, 000_…, 4-4-1) and if the DC paths are on only while the
decision is taken (its dynamically controlled reference, 4-4-2).

**Circuit** (`umtile/periph/level_detector.py`):

    Q3: pfet, gate VNEG, source X, drain VSS, n-well at X
    Q4: pfet, gate VSS,  source Y, drain VSS, n-well at Y
    X side: T -[6 RU]- INL -[1 RU]- X,   X -[RDX = 7 RU]- VSS
    Y side: T -[RB4 = 3.5 RU]- Y,        Y -[1 RU]- INR -[6 RU]- VSS
    T: VDD through one pfet switch (W 2, L 0.25, gate ENB)

RU = 81.32 µm of res_xhigh_po 0.35 (4 segments of 20.33 µm, ≈ 0.60 MΩ).
If Q3 and Q4 run at the same current density, Vsg3 = Vsg4 and X − Y = VNEG.
With b = 1/7 the taps are INL = X + b(T − X) and INR = (1 − b)Y, so

    INL − INR = (1 − b)(X − Y) + b·T = (6/7)(VNEG + T/6)

The comparator's inputs cross at VNEG = −T/6 = −0.300 V: a resistor ratio
against VDD (T = VDD less the switch's drop, ≈ 3 mV), independent of Vsg,
i.e. of the pfets' corner and temperature. Both taps' sensitivity is
6/7 of VNEG's.

**Current asymmetry and its compensation.** X's divider feeds Q3 and Y's
divider drains Y, so with a common bias source Q3 would carry
(VDD − VNEG)/R_div ≈ 2.1/R more than Q4; ΔVsg = n·U_T·ln(I3/I4) would move the
trip by tens of mV unless the bias were ≫ 2.1/R (µA, with the whole detector
on µA for the decision: too much even in a 5 % window). Instead both pfets
are fed from resistors only:

    I3 = (T − X)/RX − X/RDX,   I4 = (T − Y)/RB4 − Y/RY,   X = Y + V_trip

Both are linear in Y; their ratio is constant when they vanish at the same Y.
RDX = RX puts I3's zero at Y = T/2 − V_trip = 1.2 V; RB4 = RY/2 puts I4's at
T·RY/(RB4 + RY) = 1.2 V. Then I3 : I4 = (1/RX + 1/RDX) : (1/RB4 + 1/RY) = 2 : 3
at every Y, and Q3, Q4 are 2 and 3 copies of one pfet (W 1, L 1): equal
density whatever Vsg is (Y ≈ 0.82 V at tt 85 °C, in the simulation). Only
resistor ratios enter; their mismatch (res_xhigh_po: 4.6 %·µm/√(W·L), 0.85 %
per unit of 28 µm²) and the pfets' and comparator's are the spread.
Currents at Y = 0.82 V, X = 0.52 V, T = 1.8 V (RX = RY = RDX = 4.2 MΩ,
RB4 = 2.1 MΩ): I3 = 1.28/4.2 − 0.52/4.2 = 0.18 µA, I4 = 0.98/2.1 − 0.82/4.2 =
0.27 µA (2 : 3); the strings draw 1.28/4.2 + 0.98/2.1 ≈ 0.77 µA from T while
on, ≈ 0.9-1.2 µA with the comparator and gates.

**Window** (`umtile/periph/osc.py`): SC = AND(n2, n3) opens the window
(DEB = its complement), CKB is SC inverted through two starved inverters of
4 × I_ref (≈ 200 ns); in the detector ENB = NAND(SC, NOR(op, om)) closes the
switch as soon as the StrongARM has decided, so the strings are on for the
settling delay, the decision (tail 36 × I_ref, ≈ 50 ns) and one gate
(≈ 0.25-0.35 µs per period). Settling: X starts from ≈ 0.1 V (discharged
through RDX between windows) and reaches its level with τ ≈ 15-20 ns
(RX ∥ RDX ∥ 1/gm3 on X's n-well and string ends); ≈ 8 τ for 0.1 mV, hence the
200 ns delay (with 140 ns, the loop took decisions on taps still 1-4 mV away
from settled and the ripple rose to 12 mV). The NOR SR latch holds EN between
windows. Charge from VNEG per sample: Q3's gate charge as X swings, given
back when the window closes (no net charge); measured below.

**Stress.** Q3: gate VNEG (−0.33…−0.29 V) against X (a few tenths of a volt)
and its drain VSS: about 1 V at most. Nothing else of the detector sees VNEG; no DNW (no isolated
p-well any more).

**Sizes against mismatch.** The first sizes (Q3/Q4 units W 1 L 1, StrongARM
inputs W 2 L 0.5, latch as §12) gave a fixed-seed Monte Carlo (tt_mm, 85 °C,
seeds 1-4) of −0.308 / −0.284 / −0.317 V and a fourth seed outside the
−0.33…−0.27 V ramp (σ ≈ 17 mV). With the sizes of the module now (Q3/Q4
units W 4 L 1: 8 and 12 µm² of gate; StrongARM inputs W 8 L 1, its
cross-coupled pfets W 3.36 L 1 and nfets W 1.68 L 1) the same seeds give
**−0.3044 / −0.2923 / −0.3104 / −0.2925 V: mean −0.2999 V, σ 9.0 mV, worst
seed 2 at −0.2923 V** (`sim.monte_carlo` on benches/level_detector/trip.sp,
`level_detector.MC` ramp −0.33…−0.27 V over 20 µs, 1 µs clock). Per-seed
probes (seed 2 and 4 with the pfets and the inputs made 4× larger still)
moved the worst seeds by only 3 mV and one of them the other way: what is
left is mostly the dividers' own mismatch (res_xhigh_po 0.35 × 81 µm per
unit: 0.87 % per unit, ≈ 3 mV of trip per string, hand estimate) and the
StrongARM's reset/latch devices. σ = 9 mV is above the 6 mV the capacitive
detector showed, and the worst seed holds hold_level by 7 mV only before the
ripple: halving it needs 4× the resistor area (res_xhigh_po 0.69 at the same
R) or an offset-cancelled comparator — not done in this session.

**Detector alone** (benches/level_detector/trip.sp, pulses of period 1 µs,
SC 0.6 µs, CKB 150 ns after SC, ramp ±10 mV over 10 µs = 2 mV per sample;
first sizes, all six points): trip_up −0.3011…−0.3012 V, trip_dn
−0.3028…−0.3029 V at tt/ss/ff × 27/85 °C (the ratio, to 0.2 mV, at every
corner), hysteresis 1.7 mV; from VNEG 0.03-0.04 fC per sample (net; the
capacitive detector took ≈ 5 fC); from VDD 257-276 fC per sample, switch on
207-246 ns. With the final sizes at tt 85 °C: trip_up −0.3009 V, trip_dn
−0.3050 V, 504 fC and 333 ns per sample (the larger StrongARM decides more
slowly and loads the window gates), 0.09 fC from VNEG.

**Loop timing and the pump.** The new decode made the ring lighter (period
≈ 4.2-4.7 µs at tt 27 °C instead of 7.1 µs); n4 now carries a 1 µm MIM
as n3 does. EN set at a decision pumps for the rest of that period (two
transfers, at n3's fall and rise), so the bang-bang ripple is about one
period of pumping + the hysteresis of the decision + the refresh step
(4.2 fC / 3 pF = 1.4 mV) + the drift between samples. With C_fly side 1.8 µm
(§12) one period of pumping measured ≈ 5.5 mV (tt 85 °C, 2 ns steps) and
the ripple with the first detector sizes 6.0-9.8 mV; C_fly side 1.5 µm gave
5.2-8.1 mV with those sizes, but 8.9-11.1 mV with the final (larger,
slower, 4 mV of hysteresis) comparator; 1.2 µm left EN at 1 at ss 27 and
85 °C (the pump's per-edge charge falls fastest at ss). Loop runs: 60 µs
from −0.30 V, load 16 × the WWL driver's hold current (hold_loop.bank_load),
refresh burst 4.2 fC every 5 µs, benches/pump/loop.sp (`python -m
umtile.periph.hold_loop`, tran 5 ns steps).

A caution on the bench: with the decision taken ≈ 140 ns after the window
opened, the taps were still 1-4 mV from settled and the loop's ripple
depended on the simulator's time step (12.2 mV at 5 ns against 6.6 mV at
2 ns, tt 85 °C): the 200 ns delay (M_CKD = 4) removed that.

**The loop as committed** (C_fly side 1.35 µm; `python -m
umtile.periph.hold_loop`, saved to build/results/periph/hold_level,
pump_ripple, loop_current and bank/device_stress):

| corner | T (°C) | load (nA) | hold (V) | deepest (V) | ripple (mV) | EN duty | loop I (nA) | stress (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 27 | 0.00 | −0.2998 | −0.3089 | 9.11 | 0.62 | 143 | 0.91 |
| tt | 85 | 0.10 | −0.3022 | −0.3097 | 7.57 | 0.47 | 181 | 0.81 |
| ss | 27 | 0.00 | −0.2993 | −0.3089 | 9.53 | 0.85 | 122 | 0.92 |
| ss | 85 | 0.07 | −0.2995 | −0.3086 | 9.03 | 0.62 | 152 | 0.82 |
| ff | 27 | 0.01 | −0.3017 | −0.3113 | 9.56 | 0.35 | 147 | 0.90 |
| ff | 85 | 0.24 | −0.3008 | −0.3093 | 8.55 | 0.31 | 206 | 0.80 |

hold_level (≤ −0.285 V) is met by 14-17 mV at every point and the loop
regulates at every point (EN duty 0.31-0.85, strictly inside (0, 1); at
ff 85 °C the capacitive detector kept EN at 1). pump_ripple (≤ 10 mV) is met
at all six points, but by 0.4-2.4 mV only. Device stress of the loop's
VNEG-side devices (the pump's six and Q3, gate VNEG against X and VSS;
benches/pump/loop.sp `vstress_max`) ≤ 0.92 V.
The deepest level, −0.311 V, keeps 19 mV from the −0.33 V the WWL driver's
stress margin allows. With C_fly side 1.5 µm the same runs gave ripple
8.9-11.1 mV (fails at tt 27, ff 27, ss 85 °C) and with 1.2 µm EN duty 1.00
at ss 27 and 85 °C.

**Loop current and standby.** 122-206 nA from VDD over the last 30 µs (ss
27 °C – ff 85 °C); at 85 °C 152-206 nA, against 61-124 nA for §12's loop:
the windowed detector costs ≈ 50-90 nA (≈ 0.3-0.5 pC per period: strings on
for ≈ 0.33 µs at ≈ 1 µA, plus the comparator and the window gates at 36 and
16 copies of I_ref), the oscillator the rest. Inside standby_current's
500 nA for the bank with room for the array and periphery of §6 (≈ 10 nA),
but 3× §6's 60 nA estimate. The thesis' answer (a DC window that is open
only while the comparator decides) is what keeps it there: the same strings
on all the time would draw ≈ 1 µA.

**Layout** (`umtile/periph/hold_layout.py`). res_xhigh_po lines become
ResXhigh serpentines (0.35 µm, segments of 20.33 µm, an even count so both
heads are at the bottom) in a resistor bank above the device rows, one met2
channel under each bank row (`_res_bank`); the resistor nets get full-height
spines. Long multi-finger devices (the StrongARM tail, 36 copies) are split
into parallel parts of ≤ 20 µm of diffusion, each with a body tap after it
(Magic LU.2/LU.3 had 68 errors without). Sign-off (tests/
test_level_detector_layout.py, test_pump_layout.py, test_hold_osc_layout.py,
test_hold_loop_layout.py): Magic drc(full) 0, KLayout sky130A_mr.drc (feol,
beol, offgrid) 0, netgen unique match with pins for hold_det, hold_pump,
hold_osc and hold_loop_blk. netgen treats the res_xhigh_po cells as black
boxes (no length compared), so the test counts the extracted segments and
their total length against the netlist (98 segments, 1992.3 µm). The
detector has no isolated p-well any more (nothing of it at VNEG but Q3's
gate), hence no deep n-well: its DNW-removed fault is gone and replaced by a
divider tap wired to the wrong comparator input (LVS fails); the pump's
DNW-removed fault (PW merges into the substrate) stays.

| cell | W × H (µm) | area (µm²) |
|---|---|---|
| hold_det | 72.2 × 161.4 | 11656 (resistor bank ≈ 3 rows × 28 µm; §15's capacitive detector: 2936) |
| hold_osc | 68.0 × 93.8 | 6378 |
| hold_pump with C_res | 59.2 × 58.1 | 3437 |
| hold_loop_blk | 74.3 × 278.0 | 20648 |

The detector's 2000 µm of 0.35 µm poly (4.2 MΩ strings; 98 segments) is
most of its area; the loop block is now 2.4× the bank (§19) and still not
placed in it.

**Tests** (2 cores, `taskset -c 0,1 pytest -n 0`): tests/test_pump.py 12
passed, 268 s (loop at tt/ss/ff 85 °C, 60 µs, bank load: regulation with EN
duty in (0, 1), hold_level and pump_ripple rows, current, stress, planted
fault; the xfails of §14 are real tests now); tests/test_level_detector.py
7 passed, 941 s (ratio and equal-density checks, VNEG only on a gate, trips
at ss 27 / ff 85 °C, charge per sample, 4-seed Monte Carlo: σ < 12 mV and
every seed in −0.33…−0.29 V) — the Monte Carlo's four 42 µs runs are most
of it; test_level_detector_layout.py 5 passed, 17 s; test_pump_layout.py
4 passed, 34 s; test_hold_osc_layout.py 2 passed, 28 s;
test_hold_loop_layout.py 4 passed, 169 s (sign-off and the extracted loop at tt 27 °C).

**Open.** (1) The ripple margin is 0.4-2.4 mV: the comparator's hysteresis
(≈ 4 mV with the large StrongARM, 1.7 mV with the first sizes) is now the
term to cut, e.g. a smaller latch load on op/om (the SR latch has 36 copies
of I_ref), or pump edges spread over the period. (2) Monte Carlo σ 9 mV:
larger dividers (res_xhigh_po 0.69 at the same R, 4× area) or an
offset-cancelled comparator. (3) The extracted loop (below) still carries
§15's slow oscillator. (4) Area: the resistor bank; a longer segment
(fewer heads) or stacking the bank under the reservoir MIM would help.

**Extracted loop** (`python -m umtile.periph.hold_layout --extracted`, 60 µs
from −0.30 V, bank load; saved as view 'extracted'; 554 s):

| corner | T | view | hold (V) | avg (V) | ripple (mV) | I (nA) | EN duty |
|---|---|---|---|---|---|---|---|
| tt | 27 | extracted | −0.2766 | −0.2803 | 9.47 | 162 | 0.00 |
| tt | 27 | schematic | −0.2998 | −0.3052 | 9.11 | 143 | 0.62 |
| ff | 85 | extracted | −0.2715 | −0.2769 | 11.70 | 68 | 0.00 |
| ff | 85 | schematic | −0.3008 | −0.3060 | 8.55 | 206 | 0.31 |

hold_level fails on the extracted view (−0.277 / −0.272 V) and EN is never
high in the second half of the run: VNEG drifts up from the preset and the
pump is not turned on. Not diagnosed in this session; candidates are §15's
slow extracted oscillator (63 µs period before this change: at most one
sample in the 30 µs measured) and the window on the extracted detector
(CKB's 200 ns delay against the strings' settling with the bank's wiring).
PEX: oscillator 130 devices / 838 fF, detector 375 devices (98 resistor
segments) / 893 fF, pump 9 / 176 fF. tests/test_hold_loop_layout.py checks
sign-off, the reservoir over logic and that the extracted loop holds VNEG
between −0.40 and −0.20 V (it does not judge hold_level).

## 21. Read row after extraction (issue 6) [read_margin, sa_offset, bank_area]

**Not on main (reverted at the merge, 2026-12-16).** The mirrored slice below
meets both rows on the extracted slice, but in the bank it broke the
schematic pattern test: with its slower latch a '1' read D = 1.26 V 1.8 ns
after SAE, and with the sample moved to 5 ns after SAE the march's
checkerboard read '0's as '1' in rows 10 and 15 (tt 85 °C, 16 bits). The
bank's read path (VREF near VDD, §22.1) has too little room for it. The
code is on branch h-sa; what follows is its record.

§16 left the read slice failing both rows on the Magic-extracted netlist
(systematic offset −147 mV, '0' line below the reference). Causes measured
first, then the layout and sizes changed. Diagnostics:
`scripts/sense_amp_diagnose.py` (`caps`: per-net and twin-net capacitance of
the extracted slice; `sens`: nominal offset and its change per +10 mV of
|Vth| on one side's device group, tt 85 °C; `wave`: the column bench's
precharge and read waveforms). None of them writes a result.

**Cause 1: the slice's wiring is not mirror-symmetric.** Extracted one-pitch
slice of §16 (per-net totals, fF): X 7.21 / Y 9.84, OUTP 19.55 / OUTN 17.50,
IP 6.60 / IN 6.21, TS 8.04; couplings X–TS 0.32 / Y–TS 2.17, IP–TS 0.34 /
IN–TS 1.62, X–IP 1.15 / Y–IN 1.04, OUTN–X 0.83 / OUTP–Y 1.05. The schematic
amplifier with grounded capacitors equal to those totals (nominal offset, no
mismatch, tt 85 °C; the schematic alone: +0.07 mV): all of them −82.7 mV;
X/Y only −46.1; OUTP/OUTN only −16.0; IP/IN only (0.39 fF apart) −18.5; TS
only +0.07; every pair set to its mean +0.07. The rest of the −147 mV is the
asymmetric couplings. With 20–50 mV per fF of imbalance on X/Y and IP/IN, the
twins must match to a few hundredths of a fF: only a geometric mirror does
that.

**Cause 2: the precharge does not complete.** Column bench, extracted
slice + extracted cells, tt 85 °C, RBL parked at 0 V until 0.2 ns, PREB low
0.3–1.3 ns (`sense_amp_diagnose.py wave`): RBL 1.271 V at 0.8 ns, 1.479 at 1.0, **1.626
at 1.3 ns** (schematic: 1.809), IP following through the isolation pfet at
1.443 V; the '0' line then sits at 1.683 V at the sense instant against
VREF 1.772 V: margin −89 mV, the '0' read as 1. The extracted line (16
extracted cells, the slice's RBL and IP) takes about 2 ns from 0 V:
with PREB low for 2 ns RBL is 1.804 V when PREB rises and the '0' line 1.881 V
at the sense instant (margin +107 mV, same amplifier). A stronger precharge
pfet was rejected in §16 (its PREB kick lifts the weak '1'); the precharge now
lasts 2 ns (`column.sp` parameter TPRE = 2n, RWL 0.2 ns after it ends), in
both views. This lengthens the read cycle by 1 ns; no spec row bounds it. The
bank's pattern test (`umtile/bank/pattern.py`, not changed here) still gives
its own precharge time.

**The mirrored slice.** Still one slice per column pitch (1.995 µm, four
met2 tracks; the bank's ports and their positions are unchanged), now built
from four slot-row tiles along the bit line (`sense_amp.slice_tile`):

    | delay chain + VREF spine | half N | half P, mirrored about x_c | precharge + park |

Half N and half P are the same tile (one device order, one fixed track
assignment: `HALF`, `TRK`), side P drawn mirrored in x about the slice's
centre, so X/Y, IP/IN, OUTP/OUTN and D/DB have mirror-image wiring. In each
half the input (VREF, mirrored RBL) is a track on the array's RBL x out to the
half's outer edge; TS and SAD cross the centre on their tracks (half the
tail's fingers in each half); the local output on met3 over track 1, the
cross-coupled gates' output on met3 over track 3; at the centre OUTN jogs
from track 3 to 1 on met3 and OUTP bridges over it on met4 (the one
asymmetry of the core). The delay chain and the precharge/park devices have no
twin and sit outside the mirrored core, at the far end and the array end. A
device that follows one of its kind shares its body tap (one tap per run).
Measured on the extracted slice with the §16 sizes (`sense_amp_diagnose.py caps`): X
5.17 / Y 5.17, IP 5.44 / IN 5.44, OUTP 13.12 / OUTN 13.10 fF; the largest twin
differences OUTP–VSS vs OUTN–VSS 0.09 fF and OUTP–SAD vs OUTN–SAD 0.06 fF.
Nominal offset **+1.98 mV** (from −147.0). Monte Carlo (32 points, seed 1,
tt 85 °C): mean +3.6, σ 7.5 mV, |mean| + 3σ = 26.2 mV: over the 25 mV limit.

**Input pair resized for the mismatch that is left.** Offset change for
+10 mV of |Vth| on side P's group (`sense_amp_diagnose.py sens`, tt 85 °C, §16 sizes):
input pair m1 +9.81 mV, latch nfets m3 +6.88, latch pfets m5 −0.59, resets
+0.29 / +0.15, isolation pfet +0.15. The latch nfets (0.5 × 4, L 0.5; Pelgrom
σ 9.8 mV for the pair, §4's factors) weigh 0.69 of the input pair and make
half the variance: σ ≈ √((0.98 × 5.0)² + (0.69 × 9.8)²) = 8.3 mV. Tried
(weights from the same sensitivity run, slice length, and the extracted
column read at ss 85 °C, whose latch must resolve within the bench's 2 ns
after SAE; OUTN of the '0' column / OUTP of the '1' column at the end):

| input pair | latch n | tail | weight m3 | σ predicted (mV) | slice (µm) | ss 85 °C outn0 / outp1 (V) |
|---|---|---|---|---|---|---|
| 0.58 × 7, L 0.7 (§16) | 0.5 × 4, L 0.5 | 4 | 0.69 | 8.3 | 78.5 | 0.069 / 0.049 |
| 0.58 × 7, L 0.7 | 0.5 × 6, L 1.0 | 4 | 0.70 | 5.9 | 87.6 | 0.402 / 0.302 |
| 0.58 × 7, L 0.7 | 0.5 × 8, L 1.0 | 4 | 0.65 | 5.6 | 92.7 | 0.434 / 0.337 |
| 0.58 × 5, L 1.0 | 0.5 × 4, L 1.0 | 2 | 0.54 | 5.5 | 80.8 | 0.547 / 0.449 (tail 4) |
| 0.58 × 4, L 1.4 | 0.5 × 4, L 1.0 | 2 | 0.32 | 4.5 (8-point MC: 3.9) | 81.5 | 0.758 / 0.743, D1 0.56 V: '1' not read |
| **0.58 × 4, L 1.4 (drawn)** | **0.5 × 4, L 0.5** | **4** | **0.43** | **5.8** | **78.2** | 0.452 / 0.462, D right |

Longer latch nfets, more latch fingers, a weaker tail or a weaker input pair
all slow the latch's final swing on the extracted slice (14 fF on each output);
the drawn sizes keep the data outputs D/DB right within the 2 ns (the losing
latch node is still falling, 0.45 V, at ss 85 °C) and cut the input pair's
mismatch (0.58 × 4 / L 1.4: σ 4.2 mV for the pair, 3.25 µm² of gate against
2.84). The extracted tests judge the read at D/DB (and the latch nodes below
VDD/2), the schematic tests as before at OUTP/OUTN too.

**Results on the extracted view** (`python -m umtile.periph.sense_amp
--extracted --mc 8`: Magic PEX of a one-column row and of the divider,
extracted gc3t cells, CW = 0, tt/ss/ff 85 °C, offset Monte Carlo seed 1,
8 points, searched over ±300 mV; the same figures from
`run_extracted(corners_=("tt", "ss", "ff"), mc_n=8)` in 834 s on two cores and
from the CLI; points saved with view 'extracted'):

| 85 °C | tt | ss | ff |
|---|---|---|---|
| offset mean / σ (mV) | +4.05 / 5.79 | +4.23 / 4.77 | +3.61 / 6.65 |
| **sa_offset** \|mean\| + 3σ (mV, limit 25) | **21.4** | **18.6** | **23.6** |
| '1' line below VDD / '0' line above VDD (mV) | 293 / 96 | 179 / 82 | 472 / 93 |
| VREF (mV) | 1773 | 1771 | 1775 |
| margin (mV) | 122.6 | 111.5 | 117.4 |
| **read_margin** (× 3σ offset, limit 3) | **5.7** | **6.0** | **5.0** |
| time to sense (ns, RWL 50 % to the later decision; TS = 10 ns) | 11.35 | 11.65 | 11.16 |
| latch nodes 2 ns after SAE: outn0 / outp1 (V) | 0.32 / 0.29 | 0.45 / 0.46 | 0.22 / 0.17 |

Both rows are met at tt, ss and ff 85 °C on the extracted slice (§16: −0.53 and
−1.20 × at tt/ss, offset 154 mV). The offset's mean (+4 mV) is the remaining
systematic part (nominal +2.4 mV; the OUTP met4 bridge against the OUTN met3
jog and the σ of 8 points); ff 85 °C is 1.4 mV under the limit, with one seed
(8: +17.1 mV) setting most of its σ. Not measured on the extracted view: the
27 °C points (ss 27 °C is the schematic's weakest '1') and sf/fs; the long form
(`--extracted --form long`) runs them.

**Schematic view with the drawn sizes** (`tests/test_sense_amp.py`, short
form: reads at tt 85, ss 27, ff 85 °C, offset Monte Carlo 8 points at 85 °C):
sa_offset 18.9 / 20.8 / 16.8 mV at tt / ss / ff (mean −4.8 / −5.1 / −4.5,
σ 4.7 / 5.2 / 4.1; §16's sizes: 22.2 / 21.9 / 22.9); read_margin 5.1 (tt 85,
96 mV), 4.5 (ss 27 °C, 93 mV, the weak '1' 116 mV below VDD), 5.3 (ff 85,
89 mV); time to sense 11.2–11.6 ns with TS = 10 ns. With TPRE = 2 ns the
'0' line sits 67–84 mV above VDD at the sense instant. The latch's losing node
is at 0.40–0.55 V 2 ns after SAE here too (D and DB are right).

**Sign-off and size.** The 16-column row with its ring and the 2-column row:
Magic drc(full) 0, KLayout sky130A_mr (feol, beol, offgrid) 0, netgen unique
match with pins and properties; the planted fault (m1 drawn 0.42 per finger)
still fails LVS on properties (`tests/test_sense_amp_layout.py`). The slice is
78.22 µm long (§16: 82.76; the mirrored core alone with the §16 sizes and one
body tap per device was 88.5 µm, a shared tap per run of one kind takes 10 µm
off, the shorter input pair 0.3 µm): the read row with its ring is **36.34 ×
79.98 µm = 2906 µm²** (was 36.34 × 84.52 = 3072 µm², −5 %). The bank
(`umtile.bank.build`) is **108.37 × 160.20 µm = 17 361 µm²** (was 17 853):
the read row still stands along the bit line under the write-driver row, and
the bank stays 2.3 × the 7500 µm² limit. A real cut needs the read row folded
(two device lines per double pitch) or placed beside the array; not done.

**Bank.** The row's ports and pin positions are the same. Only the
reference divider's place changed (`umtile/bank/__init__.py`,
`ref_div_block`): its VDD wire used to run at the row's core y = 5 µm, below
the SAE and VSS rails of the old slice; the new slice's SAE rail starts at
y = 3.09 µm (the input pfets' gates in half N), so the wire's height is now
computed (`vdd_wire_y`: the lowest y on the VDD strap clear of the SAE, VREF,
PREB and PARK straps left of it: 2.14 µm). The VREF rail is the delay tile's
spine at y = 0.30 µm, so the VREF wire now goes down to it. `tests/test_bank_layout.py`:
8 passed (DRC 0/0, LVS unique, 151 s on two cores).

**Left open.** (1) The latch's final swing is slow with the long input pair
(losing node 0.2–0.55 V 2 ns after SAE, D/DB right); a faster latch without
giving back the offset needs another sizing search (the table above) or a
longer evaluation window. (2) The extracted view at 27 °C and at sf/fs was
not run (short form: 85 °C); ff 85 °C's sa_offset (23.6 mV) is close to the
limit. (3) The systematic +4 mV: the OUTP/OUTN crossing could be made
symmetric (both on met4 bridges over a met3 pair). (4) The bank's pattern test
keeps its own precharge time; with extracted cells it needs 2 ns.

## 22. Pattern test on the layout bank and standby current (issue 6) [standby_current; datasheet "Pattern test"]

**What the pattern test now runs.** `umtile/bank/pattern.py` no longer
assembles a bank of its own (§18's `bank16x16` with two decoders); it runs
the layout bank's own netlists, `umtile.bank.netlists()`:

* view *schematic*: `build/bank/bank16x16.spice`, the reference netlist
  netgen matches against the bank's GDS (§17.1: unique match, pins,
  properties), parallel fingers merged into one instance with m (§18);
* view *extracted*: `build/bank/bank16x16.pex.spice`, Magic's flat
  extraction of the same GDS with every parasitic capacitance (2928 devices,
  13 475 capacitors, 4389 fF), no bit-line wire load added (CW = 0).

It drives the bank's real ports: A0..A3 and the decoder's EN, WD_r⟨k⟩ of the
WWL column, DIN_c⟨k⟩ and WEB of the write-driver row, PARK / PREB / SAE of the
read row, ENB of its reference divider, and samples D_c⟨k⟩ of the read row's
sense amplifiers. The rows the short form leaves alone start with a '1'
(1.2 V) on every storage node (an `.ic`; in the extraction the storage nodes
are found from their write device — gate WWL_r⟨r⟩, other terminal WBL_c⟨c⟩ —
and renamed SN_r⟨r⟩_c⟨c⟩ in the bench's copy, so both views are probed and
judged alike).

**What the layout bank lacks: read/write gating of SEL.** The bank's one
row decoder raises SEL_r⟨k⟩ (to the WWL driver) and SELB_r⟨k⟩ (to the RWL
driver) of the addressed row together, and the WWL driver's pull-up follows
SEL whatever WD is (N3's gate is SELB-derived; WD only selects the pull-down
level). A read through the bank as drawn therefore raises the read row's
write word line. Measured on the uncut LVS netlist (tt 85 °C, row 0 preset to
1.2 V, one read with EN; scratch run, not a test): WWL_r0 peaks at 1.82 V,
and SN_r0_c0 is −0.048 V after the read — the read wrote the idle WBL (0 V)
into the row (that read still returned '1': the sense amplifier decided before
the cell was overwritten; the next read would not). By the driver's own rule
(SEL only inside WD) SEL without WD also puts WWL − VNEG ≈ 2.1 V across N3
(not measured here). With the cut described next, the same read leaves WWL_r0
at −0.298 V at most and the storage node at 1.200 V.

**How the bench drives it.** The bench's copy of the netlist cuts SEL
between the decoder and the WWL drivers: in the schematic the WWL column's
instance line takes WSEL_r⟨k⟩ where it had SEL_r⟨k⟩; in the flat extraction
every device whose gate is the SEL_r⟨k⟩ net and whose drain and source are not
(the driver's input inverter, 2 gates a row, 32 in all; the decoder's output
devices drive SEL on their drains) takes WSEL_r⟨k⟩ on its gate, so the SEL
route's parasitic capacitance stays on the decoder's side. WSEL_r⟨k⟩ comes
from a second row decoder in the bench (`umtile.periph.row_decoder`'s
schematic, EN = WEN) on the same address; the bank's decoder (EN) selects the
read rows and its SEL now ends on its route. WD_r⟨k⟩ rises only for the row
being written (§18's bench raised one WD for all 16 rows). The fix in the bank
is a write enable on SEL (a NAND/NOR per row in the decoder, or EN split into
a write and a read enable for SEL and SELB); not drawn here.

**Read precharge: 3 ns, not 1 ns.** The extracted read bit line carries
27.4 fF (sum of the extracted capacitors on `read_row16_0/RBL_c0`: the array
column, the write-driver row's feed-through and the 83 µm read slice) where
§18's bench had 5 fF of wire plus the devices. With §18's 1 ns precharge from
park (0 V), RBL reached 1.51 V at the end of the precharge (tt 85 °C,
extracted) against the reference's 1.79 V, and every '0' of the first
extracted run read as '1' (8 of 8 '0's in each read phase of row 0; the '1's
right). With 3 ns (0.3–3.3 ns, every later edge moved by 2 ns, read slot
18 ns) RBL is at 1.81–1.83 V at the end of the precharge and the same run reads
0 wrong. The timing is the bench's (the bank has no self-timed read yet), the
same for both views. One observation left to the read row: in the extracted
run, a '0' read after the row's complement write had RBL_c1 at 1.696 V just
before SAE, below the divider node's 1.777 V, and still read '0' (D_c1 =
0.016 V); the latch's isolated input nodes were not probed, so the margin of
that read is not known from this bench.

**Results** (85 °C, hold 10 ms at VNEG = −0.30 V; `wrong` = bits read back
wrong; lowest '1' = the lowest storage node of a '1' just before its read):

| run | view | corner | patterns × rows | bits read | wrong | lowest '1' | wall time (one core) |
|---|---|---|---|---|---|---|---|
| `python -m umtile.bank.pattern --form long` | schematic | tt | zeros, ones, checker, inverse, march × 16 | 1792 | **0** | 0.822 V (march) | 1573 s |
| | schematic | ss | same | 1792 | **0** | 0.767 V (march) | 1278 s |
| | schematic | ff | same | 1792 | **0** | 0.764 V (march) | 1181 s |
| `--form long --view extracted --corners tt` | extracted | tt | zeros, ones, checker, inverse × 16 | 1024 | **0** | 0.834 V (ones) | 2094 s |
| | extracted | tt | march × 16 | — | **did not complete** (below) | — | 650 s to the failure |
| `--form short --view extracted --rows 0,5,10,15` | extracted | tt | checker march × rows 0, 5, 10, 15 | 128 | **0** | 0.842 V | 245 s |
| `--form short --view extracted` (tests) | extracted | tt | checker march × rows 0, 15 | 64 | **0** | 0.842 V | 279 s (beside the two schematic decks) |
| `--form short --view extracted --corners ss,ff --rows 0,5,10,15` | extracted | ss | checker march × rows 0, 5, 10, 15 | 128 | **63 (FAIL)** | 0.353 V | 257 s |
| | extracted | ff | same | 128 | **0** | 0.808 V | 258 s |
| `--form short` (tests) | schematic | tt / ff | checker march × rows 0, 5, 10, 15 | 2 × 128 | **0** | 0.822 / 0.763 V | 106 / 103 s alone |

The '0's sit at 0.000 V (schematic) and −0.002 V (extracted) at their reads.
The extracted '1's are 0.01–0.03 V higher than the schematic's after the same
hold (the storage node's extracted capacitance adds to the MIM).

**The extracted bank fails at ss 85 °C** (short form, 10 ms hold): 63 of the
64 '1's read wrong (every '0' right). Two causes, separated by runs with a
0.05 ms hold on rows 0 and 5 (scratch runs of `pattern.job` with a modified
`Timing`, not saved):

| ss 85 °C, extracted, hold 0.05 ms | '1' written, row 0 / row 5 | D of a '1' at the sample | wrong |
|---|---|---|---|
| bench timing (WWL pulse 4 ns, sample 1.8 ns after SAE) | 1.00 / 0.69 V | 0.92–1.46 V (unresolved) | 30 of 32 '1's |
| WWL pulse 8 ns | 1.09 / 0.89 V | 1.22–1.43 V | 30 |
| SAE held 6 ns, sample 5.8 ns after SAE | 1.00 / 0.69 V | 1.80 V | 0 |
| both | 1.09 / 0.89 V | 1.80 V | 0 |

* **Read: the latch resolves late.** With the extracted read row at ss the
  sense amplifier's D is still between 0.2 and 0.8 VDD 1.8 ns after SAE
  rises; held 6 ns it resolves fully. The column bench's time to sense
  (sense_amp row) is on its own extracted slice without the bank's RBL
  (27 fF) and output wiring.
* **Write: the extracted write is weak, worst on odd rows.** A 4 ns WWL
  pulse writes 1.00 V (row 0) and 0.69 V (row 5) where the schematic writes
  1.21 V; after 10 ms the '1's of rows 0 and 10 are at 0.71 V and those of
  rows 5 and 15 at 0.36–0.38 V, below the read's 0.60 V V_min. Even rows
  0, 10 against odd rows 5, 15: the WWL column draws odd rows mirrored, so
  the WWL path of a mirrored row is the suspect (not traced here). The 8 ns
  pulse raises row 5 only to 0.89 V. The write_time row's extracted point is
  the cell's own bench; the bank's WWL driver, strap and decoder path at ss
  is what this run adds.

ss 85 °C with both changes and the 10 ms hold did not complete: ngspice stopped on
"timestep too small" at t = 20.000 ms, the edge after the second hold, with
hold/100 and with hold/1000 as the maximum step (309 s), so whether the bank
passes at ss with a longer write pulse and strobe is not known. The failure is
the bank's read and write paths against this bench's timing, which passes every
schematic corner and extracted tt and ff; the timing is kept, and the ss
extracted point is saved as the failure it is (datasheet "Pattern test").
`make bank` runs the two extracted pattern lines with make's ignore-error
prefix so that the datasheet is still written and shows it.

**Cost.** ngspice 45, `ngbehavior=hs` as in §18, one core per run (two runs
at a time on the two cores), gmin 1e-15. One write-all / hold / read-all
pattern on all 16 rows takes 160–300 s on the schematic and 470–580 s on the
extraction (about 2.3×); a short sequence of 16 operations and two holds on
four rows takes 100–106 s (schematic) and 245 s (extracted, tt). The whole
long form: schematic 4030 s (15 runs); extracted at tt 2094 s for four
patterns; the march did not complete. A long form on the extraction at all
three corners (about 3 × (2094 + ~1500) s ≈ 3 h on one core, the march
estimated from the schematic's march/pattern ratio) is too long for
`make bank`; it runs the extracted long form at tt and the short form
(checker march: checkerboard, inverse and a complement write per cell, every
address bit at 0 and 1) at ss and ff.

**Extracted march at tt: not completed.** ngspice stopped on "timestep too
small" at t = 20.0006 ms, 0.6 µs after the march's second 10 ms hold, on row
13's operations (the third row of the descending phase; node
v_wd_r13#branch), after 650 s; a run that stops gives no numbers, so its
first 18 reads are not judged either. A repeat with a ten times finer maximum
step in the holds (hold/1000, `hold_steps`) ran 78 min without finishing and
was stopped for time. The ss scratch run above stopped the same way (t =
20.0002 ms, 0.2 µs after its second hold) with either step, while the same
two-hold sequence completes at extracted tt and ff; the cause was not found.
Open.

**Tests** (`taskset -c 4,5 pytest -n 0 --durations=0`, two cores, other
helpers' runs on the machine's other cores): tests/test_pattern.py 9 passed
in 366 s (bank build and extraction 35 s; the three short-form decks, run
together, 279 s; planted fault 40 s; parse-mode check 12 s);
tests/test_standby.py with tests/test_datasheet.py 8 passed in 107 s (the
standby fixture 61 s, bank build and extraction 29 s, its fault 16 s). §18's
test_pattern + test_datasheet took 256 s; the extracted deck is most of the
increase.

**Which bank.** The long forms, the extracted ss / ff short forms and the
scratch runs above were measured on the bank before the folded WWL column
(§23) came in from main; after merging it, the bank was rebuilt (LVS unique
match, extraction 2928 devices, 13 600 capacitors, 4123 fF), the standby
table above was measured again (the same figures to 0.001 nA) and both test
files were run again on it (9 + 8 passed; test_pattern 523 s while the bank
was being rebuilt on the same cores). The long forms were not run again.

**Planted fault** (VNEG = PWISO = 0 V, tt, schematic, the test's fixture): row
0 written with '1's reads right after 0.05 ms and 16 of 16 wrong after the
10 ms hold (tests/test_pattern.py).

**Standby current.** `umtile/bank/standby.py`, `benches/bank/standby.sp`:
the layout bank's own netlist (the same two files, uncut) at its DC operating
point in hold, 85 °C, gmin 1e-15: all WD_r⟨k⟩ low (16 WWLs at VNEG), EN = 0,
WEB high (WBLs at 0 V), RBLs parked, precharge and SAE off, divider off
(ENB high). The bank's supply current is the sum of what VDD, the 1.5 V write
rail, the DNW (NWISO) and the control inputs held at VDD deliver; what the
bank pushes into VNEG and the isolated p-well is the pump's load. The hold
loop's current (pump, detector, oscillator, averaged over the second half of
its 30 µs run, several detector periods) is read from the loop's own result
`periph/loop_current` (schematic: `umtile.periph.hold_loop`; extracted:
`umtile.periph.hold_layout --extracted`), run at 85 °C in this worktree; the
loop bench loads VNEG with 16 × the WWL driver's hold current, and the bank's
measured VNEG current is at or below that load at every point, so no excess
is added. `python -m umtile.bank.standby`:

| view | corner | bank (nA) | of it VDD / VWBL | bank into VNEG (nA) | loop bench's load (nA) | hold loop (nA) | **standby_current (nA)** |
|---|---|---|---|---|---|---|---|
| schematic | tt | 3.94 | 3.99 / −0.06 | 0.095 | 0.104 | 84.1 | **88.1** |
| schematic | ss | 2.23 | 2.28 / −0.06 | 0.061 | 0.070 | 57.0 | **59.3** |
| schematic | ff | 10.25 | 10.31 / −0.06 | 0.231 | 0.236 | 124.0 | **134.2** |
| extracted | tt | 3.70 | 3.72 / −0.02 | 0.080 | 0.104 | 127.9 | **131.6** |
| extracted | ss | 1.98 | 2.01 / −0.02 | 0.045 | 0.070 | 129.1 | **131.1** |
| extracted | ff | 10.01 | 10.04 / −0.02 | 0.216 | 0.236 | 93.8 | **103.8** |

All six under the 500 nA limit; the loop is 90–97 % of it (§6's budget put
the periphery at 6 nA and the loop at ~45 nA: the bank's own leakage is as
estimated, the loop is 2–3 × its estimate). The VWBL rail takes back 0.02–0.06
nA (leakage from VDD into it through the write drivers' pfets). Not in either
netlist: the DNW / p-substrate and p-well / DNW junction diodes (NWISO draws
0.000 nA in both views; §6 bounds them at 0.35 nA). The extracted loop points
were measured with the loop's layout as it is on this branch; its extracted
hold level at ff 85 °C is −0.261 V with 20.5 mV ripple (the hold_level and
pump_ripple rows, not this one, and another helper's detector work).
Planted fault: the divider left on in hold (ENB low) gives 3351 nA at tt
(schematic), over the limit (tests/test_standby.py).

### 22.1 After the mirrored read slice came into the bank (measured at the merge)

(Measured with §21's slice, which is therefore not on main; see §21's note.)

With §21's read slice (input pair 0.58 × 4 / L 1.4) the schematic pattern
test read a '1' at D = 1.26 V 1.8 ns after SAE (tt 85 °C, row 0, checker,
0.05 ms hold: 8 of 8 '1's wrong): the latch swings slower. `pattern.Timing`
now holds SAE 5 ns before the sample; the same run then reads 16 of 16 right
at tt, ss and ff 85 °C, and the test's schematic short form passes.

On the extracted bank the '0's read as '1' (same run, `--view extracted`:
7 of 8 '0's wrong, with either sample time). Probed in the deck (the bank's
RBL_c2 holding a '0', RBL_c1 a '1', and the reference divider's VREF, tt 85 °C):

| time in the read slot | '0' bit line (V) | '1' bit line (V) | VREF (V) |
|---|---|---|---|
| end of precharge (3.3 ns) | 1.820 | 1.821 | 1.374 |
| 3.5 ns | 1.857 | 1.858 | 1.418 |
| 8.0 ns | 1.744 | 0.011 | 1.733 |
| SAE (13.5 ns) | 1.745 | 0.001 | 1.779 |
| 15.0 ns | 1.765 | 0.001 | 1.794 |

The reference settles late (the extracted VREF wire runs under all 16
slices) and ends above the '0' line, which itself falls about 110 mV after
the precharge. The isolated extracted slice of §21 reads its '0' right, so
the difference is in the bank's reference path and bit-line load. The
extracted pattern test is a strict xfail that states these figures; the fix
(the reference's settling and its level against the '0' line in the bank)
is open.

### 22.2 A standby point counts only where the loop holds the level (issue 19)

**Cause.** `standby_current` was computed as the bank's DC current plus a loop current. Nothing checked that the loop
run supplying that current held the hold level. The loop current came from one of two places:
`periph/loop_current.json`, which carries only the current (its hold level is in another file, `periph/hold_level.json`,
and its pump duty is not kept at all), or a loop run made by `standby.run_loop`, which threw away everything except
`iavg_na`. The extracted loop's pump is never enabled (EN duty 0). Its VNEG drifts up from the −0.30 V preset to −0.274 V,
and it draws only the oscillator's and detector's current, about one third of what a regulating loop draws. So the
extracted standby "passed" at 68 / 45 / 78 nA, the current of a bank whose hold is not there.

**Rule now** (`umtile/bank/standby.py`):

- Each loop point keeps, next to its current, the hold figures from the same run: `hold_v` (VNEG max), `en_duty`,
  `ripple_mv`, `load_a`, `form` and `source` (with the run's time).
- `run_loop` builds these from one `hold_loop.run` output for the schematic, or from one
  `hold_layout.run_extracted` measure dict for the extracted view.
- A point from `periph/loop_current.json` is used only if it carries `hold_v` and `en_duty` itself. The loop's files do
  not do that today, so `--run-loop` runs the loop here, in the short form by default (`--loop-form long` is possible).
- A standby point is written with `value: null` (not measured, never a pass), with the reason in `not_measured`, when
  its loop run:
  - failed,
  - belongs to another view, corner or temperature,
  - has no hold figures of its own,
  - has a VNEG max that fails the table's `hold_level` row at that corner (`spec.judge`; the limit is read from the
    table), or
  - has a pump duty of 0 or 1 (not regulating).
- The bank's parts and the loop's figures stay in the point. The CLI prints `NOT MEASURED: ...` with the reason and
  exits 1.

**Measured** (`python -m umtile.bank.standby --run-loop`, 184 s, exit 1; loop short form,
60 µs from −0.30 V, run by the standby step; 85 °C):

| view | corner | bank (nA) | loop (nA) | loop VNEG max (V) | EN duty | total (nA) | table |
|---|---|---|---|---|---|---|---|
| schematic | tt | 4.156 | 180.88 | −0.3022 | 0.472 | **185.04** | pass |
| schematic | ss | 2.333 | 151.67 | −0.2995 | 0.618 | **154.01** | pass |
| schematic | ff | 11.028 | 205.57 | −0.3008 | 0.313 | **216.59** | pass |
| extracted | tt | 3.906 | 63.77 | −0.2741 | 0.000 | — | not measured |
| extracted | ss | 2.077 | 43.05 | −0.2755 | 0.000 | — | not measured |
| extracted | ff | 10.769 | 67.68 | −0.2715 | 0.000 | — | not measured |

The excess term is 0 at every point: the bank's VNEG current (0.095 / 0.061 / 0.231 nA schematic, 0.080 / 0.045 /
0.216 nA extracted) stays under the loop bench's load (0.104 / 0.070 / 0.236 nA).

The CLI prints, for each extracted point:

    NOT MEASURED: standby_current extracted tt 85 C: the loop does not hold the hold level: its VNEG max -0.2741 V > hold_level limit -0.285 V; the loop does not regulate: pump enable duty 0 (pump never enabled)

`python -m umtile.spec check` on those results: standby_current schematic 185 / 154 / 216.6 nA pass; extracted tt / ss
/ ff not measured.

The code before this change, run the same way (same build dir, fresh), printed extracted totals of 67.67 / 45.12 /
78.44 nA from the same loop currents (63.77 / 43.05 / 67.68 nA). That is the issue's case.

A failed loop run (the loop bench with `TSTOP=bad`, ss, a scratch call of `run_loop` + `run`) prints:
`NOT MEASURED: standby_current schematic ss 85 C: hold-loop run failed: .../run.sp: measures missing [...]; ... Formula() error`.

The schematic loop with VNEG tied to ground (`run_loop(("tt",), "schematic", ILOAD="1n", FAULT=1, TSTOP="20u")`) gives
VNEG max 0.00004 V, EN duty 1.0 and loop current 191.9 nA. The standby point is not measured, with both reasons.

**Measured again with the loop of section 34** (600 µs window of
regulation, refresh phase swept; `python -m umtile.bank.standby --run-loop`,
964 s on six cores, exit 1):

| view | corner | bank (nA) | loop (nA) | loop VNEG max (V) | EN duty | total (nA) | table |
|---|---|---|---|---|---|---|---|
| schematic | tt | 4.156 | 180.47 | −0.2995 | 0.491 | **184.62** | pass |
| schematic | ss | 2.333 | 157.48 | −0.2994 | 0.570 | **159.81** | pass |
| schematic | ff | 11.016 | 208.49 | −0.3006 | 0.486 | **219.51** | pass |
| extracted | tt | 3.906 | 59.63 | −0.0458 | 0.000 | — | not measured |
| extracted | ss | 2.077 | 53.91 | −0.0539 | 0.000 | — | not measured |
| extracted | ff | 10.769 | 68.61 | −0.0148 | 0.000 | — | not measured |

(The extracted loop, never regulating, is now run for the bench's whole
100 + 20 + 600 µs, so its VNEG drifts further from the preset than in the
60 µs run above; each extracted point is refused for four reasons, the
loop's own `problems` among them.) A loop point saved by the loop's own
bench (periph/loop_current) now carries its run's hold level, duty and
problems (section 34), so `make bank`'s standby step uses the hold-loop
step's points where they are at 85 °C and runs only the rest.

**Tests** (tests/test_standby.py, 6 tests): `taskset -c 6,7 build/venv/bin/python -m pytest -q -p no:cacheprovider
tests/test_standby.py` took 127 s on two cores (load average 5 to 10 from the other helpers). The earlier version took
144 s summed in §29's table.

- The schematic loop and bank run at tt / ss / ff 85 °C. The points are saved to `bank/standby_current.json` in the
  results (`sim.RESULTS`) and judged with `spec.evaluate`.
- Each point's loop figures are checked against the loop run's own figures.
- A planted test runs a real loop with VNEG grounded: its point is written not measured, and `spec.evaluate` does not
  pass it.
- Another planted test changes one figure at a time in a good loop point (VNEG max 1 mV above the table's limit, duty 0,
  duty 1, a failed run, no hold figures, a bare current, another view, another temperature). Each must be refused, and
  the unchanged point accepted.
- The ENB fault test is kept.
- With the hold check removed (a plugin setting `loop_reasons` to return `[]`), the two planted tests fail: 4 passed,
  2 failed.

## 23. Folded word-line driver columns (issue 6) [bank_area, device_stress, write_time]

Where §17/§19 left it, the WWL driver column was the widest block beside the
array: 53.47 × 57.26 µm for 16 rows. This section measures where its width
went, what was taken out, and why half of it is not reached with this
circuit. Same netlist and sizes (`WWLDriver.parts()` unchanged: 18 devices,
22 fingers per row); only the drawing changed.

**Where the width went** (`umtile.periph.wwl_driver`, tile parameters read
with `iso_tile` / `logic_tile` / `column`; x in µm):

| part | before | now | what sets it |
|---|---|---|---|
| DNW region: ring, hole margin, iso tile, ring, gap to the logic | 15.61 (iso tile 11.05) | 11.53 (iso tile 8.57) | `_enclose`'s ring, 1.43 µm on each side (nwell 1.03 + 0.40 over the DNW edge; the 0.60 µm hole margin is gone, below); N4/N_a/N5, the NWISO strip and N3's M island |
| logic tile (14 devices, 3 wells) | 37.86 | 26.50 | one met1 stub per pin at 0.40 µm pitch; body taps; n-diff to nwell (0.34 + 0.18); nwell to nwell of another net (1.27) |
| **column** (× height) | **53.47** × 57.26 | **38.02** × 56.06 (−29 % in width) | |

Per device, before: every `Mos` carried its own body tap (0.68 µm of tap and
its implant, 0.805 µm left of the diffusion), so a one-finger device took
2.1 µm of row and more (2.7 µm on average over the logic tile). Its three stubs (source column, drain column, gate bar
extended right) span 0.83 µm and the next device's source stub must stand a
stub pitch (0.40) after the last gate stub: 1.23 µm is the pitch of a
one-finger L 0.15 device without a tap (1.33 at L 0.25, 1.58 for mxh at
L 0.5, 1.8 for a MOS cap at L 0.72, 4.2 for mp1 with the nwell spacing to
P2's own nwell; a device with its own tap starts where its tap's li pin
stands li.3 from the last gate li bar).

**What changed** (all in `umtile/periph/wwl_driver.py`):

* One body tap per run of devices in a well (`_drop_tap`, `_next_x`): an
  n-tap per nwell (WDX1, VDD, U), PWISO's tap on N4 (N_a, N5 share it), a
  p-tap on the first source-strapped nfet (the li strap joins VSS to the
  substrate, as before) and again wherever the last p-tap is more than 6 µm
  away (`_TAP_RUN`: Magic's sky130 tech has LU.2 at 15 µm and a stricter
  6 µm figure; the stricter one is kept): 7 taps per row (5 in the logic)
  instead of 18.
* Implants: one nsdm/psdm box per run (`_fill_implants`; tapless neighbours'
  own boxes stood 0.23 µm apart, under nsdm.1 0.38) and a bridge between
  facing implants of one kind across a run boundary (`_bridge_implant`, as
  tall as the shorter box: a step, never a notch; spacing them instead cost
  0.4 µm per boundary).
* VNEG and VDD spines drawn over a stub of their net (N4's source, mxs's
  gate) instead of 1.4 µm left of the first device; the tile starts at the
  first tap's implant (0.10 µm in).
* The logic starts 0.10 µm (was 0.50) from the DNW ring's outer nwell (its
  first shape is a p-tap), and the iso tile ends at N3's diffusion + 0.34
  (difftap.9 to the ring's nwell) instead of its gate stub + 0.30.
* The nwell hole (the isolated p-well inside the ring) is the iso tiles'
  outline instead of 0.60 µm around it (`_enclose` is given the outline
  shrunk by its `MARGIN`): on the left N4's p-tap stands 0.225 µm in
  (difftap.11 0.13), on the right the ring's nwell closes the M islands at
  difftap.9 from N3 (it was a separate 0.6 µm nwell strip), above and below
  the rows' edge nwell strips and ≥ 0.5 µm of PWISO before any n-diffusion:
  1.2 µm off the width and 1.2 µm off the height.
* Device order (`LOGIC_ORDER`: mcs mxs mxh mch | P_w | mxw mnr mnh mns |
  mph mps mpr mp1 | P2). The first order tried (mns first, mps in the VDD
  run) stretched SEL's met2 track over 16.6 µm beside SELB's; on the
  extracted view SEL's falling edge kicked SELB to about −0.15 V and mp1's
  gate-drain (SELB − U) reached 1.946 / 1.954 V (tt / ss, 27 °C) against
  1.932 V worst before. With mns last among the nfets, SEL's track is 3.7 µm
  and SELB's neighbours are as before (WWL below, SEL above only over
  mns..mps); the fixed track assignment of §14 (HOLD between VSS and VDD,
  WDR beside WD) is kept.

**Why not half (26.7 µm).** The logic tile is stub-bound: 40 stubs (14
devices × 3, less WDX1's two li joins) at 0.40 µm pitch are 16 µm of row
before any tap, well gap or multi-finger device; the DNW region needs its
2 × 1.43 µm of ring and ≥ 8.5 µm for N4/N_a/N5, the NWISO strip and N3's M
island. 26.7 µm would leave ≤ 15 µm for the logic. Two device lines per
row, each with its own four tracks (stubs of the two lines in the same x,
one going down, one up), would halve the stub-bound part, but a line then
has 3.26 / 2 µm of height: a `Mos` is W + 0.95 µm tall (source bar below,
drain and gate bars above), so every finger would have to be ≤ 0.5 µm
wide: mp1 and mp2 as 9–10 fingers of 0.45–0.5 µm (5.0 µm long each at
L 0.25), P_w 3 × 0.5, N3 9 × 0.45, the caps 3 × 0.47. Counted the same way
as the table: about 20 µm of logic and 6 µm of iso tile, ≈ 29 µm in all
(54 %) with the ring, for a netlist with 2.5× the fingers to re-bench, and the U/WDX1
nwells kept 0.64 µm off the row edges (1.27 µm to the mirrored row's). Not
done: the gain over the 38.0 µm drawn here is about 9 µm, and the fingering is
a size change. A 2-row period of the present tiles gains nothing by itself
(the rows' devices are as tall as a row allows one line of).

**Sign-off of the folded column** (16 rows, `tests/test_wwl_driver_layout.py`):
Magic drc(full) 0, KLayout sky130A_mr.drc feol/beol/offgrid 0, netgen
unique match with pins (N4/N5/N_a bodies PWISO, 16 distinct M wells, 32
distinct pfet wells besides VDD, one DNW shape); planted fault DNW removed:
LVS fails, PWISO gone from the pins; planted fault `no_shift` (schematic,
netlist unchanged): hold current from VNEG > 10× (tests/test_wwl_driver.py).
The `no_shift` column also draws clean (DRC 0/0, LVS match, 2 rows).

**Extracted column** (Magic PEX of a one-row column in its DNW, 16
extracted gc3t cells as the row load; `python -m umtile.periph.wwl_driver
--extracted`; the extracted subcircuit's nets now lose their `_r0` suffix,
so the static bench's probes of HOLDX/WDX read the extracted nodes and the
hold bench runs on the extracted view too):

| 27 °C | delay SEL→WWL rise / fall (ps) | rise / step-1 fall (ps) | settle (ns) | Q from VNEG (fC) | stress (V), worst device |
|---|---|---|---|---|---|
| tt, before | 387 / 1320 | 309 / 1024 | 2.93 | 28.4 | 1.892 (mns) |
| tt, now | 352 / 1218 | 282 / 955 | 2.86 | 27.1 | 1.875 (mns: SELB − SEL) |
| ss, before | 447 / 2007 | 340 / 1532 | 3.25 | 32.9 | 1.932 (mp2) |
| ss, now | 408 / 1856 | 309 / 1504 | 3.12 | 29.1 | 1.902 (mn3: WWL − SELBX) |
| ff, before | 314 / 941 | 281 / 672 | 2.77 | 28.1 | 1.901 (mns) |
| ff, now | 286 / 867 | 256 / 624 | 2.71 | 26.9 | 1.880 (mns) |

("before" = main's column through the same `run_extracted`, same session.)
Shorter wires: the delays 7–9 % and the edges 2–9 % faster, the worst stress
17–30 mV lower.

Static hold bench on the extracted driver (per row, 16 extracted cells):

| corner | I from VDD 27 / 85 °C (nA) | I from VNEG 27 / 85 °C (nA) | HOLDX creep 27 / 85 °C (V) | WDX − VNEG, long release (V) |
|---|---|---|---|---|
| tt | 0.0034 / 0.032 | 0.00007 / 0.0055 | 1.590 / 1.550 | 1.621 / 1.616 |
| ss | 0.0039 / 0.015 | 0.00003 / 0.0034 | 1.566 / 1.524 | 1.657 / 1.652 |
| ff | 0.0055 / 0.104 | 0.0004 / 0.0138 | 1.614 / 1.576 | 1.616 / 1.607 |

Long form (`python -m umtile.periph.wwl_driver --form long --extracted`, in
`make bank`; 4 min 56 s on two cores): the transient at all five corners
(named as measured, docs/device_report.md) and 27 / 85 °C: delay 282–408 ps
(rise), 824–2095 ps (fall, fs 27 °C the slowest), WWL rise 255–315 ps, every
WWL settled at −0.300 V within 3.3 ns, worst stress 1.902 V (ss 27 °C, N3's
drain to gate); hold current from VNEG ≤ 0.0145 nA per row (fs 85 °C), from
VDD ≤ 0.136 nA; HOLDX's creep level up to 1.640 V (sf 27 °C: N4/N_a
gate-source 1.94 V in a long hold, DC; the schematic static bench gives the
same 1.640 V there: not a layout effect).

The VNEG currents at 85 °C are 0.001 nA below §14's schematic table (0.0065 /
0.0044 / 0.0148 nA) at each corner; HOLDX's creep level + 0.30 V is at most
1.914 V (ff 27 °C; N4/N_a gate-source, §14's smallest DC margin). Points are saved
as periph/wwl_ivdd, periph/wwl_ivneg (view 'extracted').

**Bank** (`python -m umtile.bank`; tests/test_bank_layout.py: DRC 0/0, LVS
unique match, planted faults caught; no change in `umtile/bank`: it places
the column from its bbox and pins): **92.93 × 164.14 µm = 15 253 µm²** (was
108.37 × 164.74 = 17 853 µm², −15 %); the height is the read row's bottom
(§17.1) to the WWL column's ring top, 0.6 µm lower now. Every µm off the
column moves the decoder and its predecode block right by one µm, and with it
the left edge of the hold loop's corner (`Bank.corner()`): 34.4 × 107.5 µm
before, 19.0 × 108.1 µm now. tests/test_bank_layout.py asserts that corner
wider than 20 µm (`test_decoder_adds_no_height_and_leaves_the_corner`) and
fails with the column at 38.0 µm (it passed at 39.4 µm, the state before
the hole change above); the threshold is the bank's to move (the corner is
still 2051 µm², twice the reservoir MIM).
The VDD spine moved into the logic (over mxs's gate stub, 3.68 µm right of
the logic tile's left edge); the bank's VDD straps follow the pin.

**RWL column.** 2.615 µm wide: one nfet/pfet pair per row with a shared
gate, its tap band and a met2 VDD wire (`umtile.prim.frame.Driver`); there
is no tap, spine or spacing to take out. Unchanged.

Tests and wall time on two cores (`taskset -c 6,7 pytest -n 0`):
tests/test_wwl_driver_layout.py 70–72 s (extraction, 3 transients and 3
hold operating points: 68 s), tests/test_wwl_driver.py 185–201 s and
tests/test_rwl_driver.py 44–61 s (both unchanged), tests/test_bank_layout.py
109–127 s (two runs each; the machine is shared).

## 24. Self-timed read and write control (issue 6) [read_margin, write_time; results timing/sense_slack, timing/write_pulse]

`umtile/periph/timing.py` (subckt `timer`, layout `block`), benches
`benches/timing/read.sp` and `write.sp`. Until now every control edge of a read
and a write (PREB, PARK, ENB, REN, SAE, WEB, WD, WEN) was a PWL in the bench
(`Timing` in pattern.py: SAE a fixed TS = 10 ns after RWL). The timer makes
them on chip from one rising CLK edge and a request level (RD or WR, one at a
time, set up before the edge).

**What the sense instant must be (decided first).** The read_margin row asks
min(|V(RBL,'1') − VREF|, |V(RBL,'0') − VREF|) ≥ 3 × the amplifier's 3σ offset
at the sense instant. The offset is bounded by the sa_offset row's limit,
25 mV, so a margin of **M_req = 75 mV** meets the row at any offset the table
allows (measured offsets 21.9–22.9 mV, §16). In the column bench the '0' line
sits 0.08–0.13 V above VREF from the precharge on (§16), so the instant is set by the '1' line: VREF − V(RBL1) ≥ 75 mV, i.e. a
'1' swing of ≈ 0.10 V below VDD (VREF = 1.775–1.80 V). The '1' at V_min =
0.60 V discharges the line at ≈ 36 mV/ns at tt 27 °C (measured below), 10×
more at sf 85 °C and less at ss/fs 27 °C (the fixed 10 ns gave 100 mV at ss
27 °C, §16): **t_need = RWL 50 % → the real '1' line 75 mV under VREF** runs
from 2.4 ns (ff 85 °C) to 9.5 ns (ss 27 °C) (table below). A fixed delay has to be set for
the slowest corner and wastes up to 4× at the fast ones, and it does not
follow V_min's subthreshold current with temperature; the current the '1'
draws is what has to be timed.

**What the replica reproduces.** The replica column is NROW = 16 cells of the
array's own gc3t (its netlist and its drawn tile), n_rep = 4 of them reading
on the replica word line RRWL, the other 12 with both word lines at VSS: the
same cells, the same line capacitance (16 drains, the tile's met2), plus the
read slice's devices on the line (the precharge pfet and park nfet of
`rbl_pre`, the isolation pfet and one side of the input pair with its tail
node, sizes read from `SenseAmp`). The dummy cells' storage nodes must hold
the worst '1', V_min: their WWL is tied to VDD and their WBL is VR from a
res_xhigh_po ratio (Rtop 1.5 µm / Rbot 1.0 µm, switched at both ends by
ENB / RA: on only during a read, the node held between reads). VR is ≈ 0.63 V
(0.63 V measured in the extracted tt 27 °C deck), not 0.60 V: a stored '1'
floats and RWL's rise couples +0.05 V into it (measured: 0.596 → 0.651 V at
tt 27 °C), while the replica's nodes are held by the divider and do not rise.
First trials: with Rtop 1.8 µm (VR 0.574 V) a replica cell drew about 1/3 of
the real cell's current; with the divider on only during the precharge window
(the dummy nodes floating in the read, as a real cell) the nodes fell
0.1–0.2 V when the read devices opened, so the held version was kept. RRWL comes from REN through three inverters
and an inverter of the RWL driver's sizes (the real path: decoder NAND3, inv,
NAND2, RWL driver). With n_rep cells the replica line falls n_rep × faster
than the real '1' line; the detector inverter trips after ≈ 0.9–1.0 V of
swing, i.e. when the real '1' line has fallen ≈ 1.0 V / n_rep ≈ 0.25 V (at
n_rep = 4), against the ≈ 0.10 V t_need needs: the 2.5× margin is spent on the
detector's threshold spread, the replica's weaker current at V_min − 0.03 V and
the precharge level. Because both lines are the same cells at the same
storage level, the ratio ts / t_need is set by n_rep and the threshold, not by
the corner (measured 1.4–1.7 below, schematic). SAE = REN and (RRBL below the trip); SAE
through one delay pair resets the read latch (SAE high ≈ 2 ns: the latch
decides and D is held), which drops REN, SAE, PARK and ENB back.

**Write pulse from a delay chain.** WA (write latch) → chain taps WT1 (one
pair: lead), WT2 (+ two pairs: width), WT3 (+ one pair: tail); WEN = WT1 and
not WT2; WEB = not WA; WD = WA or WT1; the latch resets at WT3. Delay pairs are
inverters of 0.42/1.0 µm devices (≈ 0.5–0.6 ns a stage at tt). The order the
write driver and the WWL driver need: WEB low and WD high first (WD must lead
SEL by 0.6 ns at ss 27 °C, §14; WEB by the write bench's 0.8 ns set-up), SEL
high for the pulse, SEL low before WEB releases the bit line (tail ≥ 0.5 ns:
the word line is at 0 V by then), WD low last. Criterion for the width: the
decoder's SEL_r width ≥ 1.5 × the cell's write time at the same corner
(`gc3t/write_time.sp` run beside it). A chain is slowest exactly where the
write is slowest (ss, hot), so the ratio holds across corners; at ss 85 °C,
the write_time row's worst corner, SEL is 3.43 ns for a 1.06 ns write (3.2×;
extracted cell 1.10 ns, §10), and above the row's ss limit of 2.0 ns as well.

**Logic** (all static CMOS, pfets L 0.25; 171 devices and the 16 cells): an edge pulse (CLK and CLK through
three 0.42/1.0 inverters) gates RD / WR into two NAND SR latches (RA, WA),
which the self-timed ends reset; at power-up either latch may start set and
clears itself within one cycle. PREB = not(RA and not RAP) (RAP: RA through
one delay pair: the precharge window ≈ 1.1–1.6 ns), REN = RA and RAP, PARK =
ENB = not RA; output stages and the set sides of the latches 2 × 0.84
fingers (WEB 4: it drives 16 write drivers' wide gates).

**Measured, schematic** (`python -m umtile.periph.timing`, short form, tt/ss/ff
× 27/85 °C; read bench: the timer, the row decoder at address 0 → the RWL
driver → RWL on 16 cells + 3.2 fF, the two data columns of the column bench
with 16 amplifiers and the divider; write bench: 16 write drivers on WEB, the
decoder on WEN, 30 fF on WD):

| corner | RWL → SAE (ns) | t_need (ns) | slack (ns) | margin at SAE (mV) | D1 / D0 | read cycle (ns) | SEL width (ns) | write time (ns) | WD / WEB lead (ns) | WEB / WD tail (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 27 °C | 9.44 | 5.95 | 3.48 | 124 | 1.80 / 0.00 | 12.5 | 2.72 | 0.74 | 1.25 / 1.54 | 0.87 / 1.04 |
| tt 85 °C | 5.10 | 3.31 | 1.79 | 116 | 1.80 / 0.00 | 8.2 | 2.88 | 0.95 | 1.25 / 1.54 | 0.89 / 1.11 |
| ss 27 °C | 16.11 | 9.46 | 6.65 | 117 | 1.80 / -0.00 | 19.7 | 3.23 | 0.86 | 1.45 / 1.81 | 0.93 / 1.25 |
| ss 85 °C | 7.85 | 4.61 | 3.24 | 100 | 1.80 / -0.00 | 11.5 | 3.46 | 1.06 | 1.56 / 1.91 | 0.99 / 1.38 |
| ff 27 °C | 5.75 | 3.73 | 2.01 | 124 | 1.80 / -0.00 | 8.4 | 2.48 | 0.68 | 1.02 / 1.29 | 0.73 / 0.93 |
| ff 85 °C | 3.38 | 2.37 | 1.02 | 124 | 1.80 / 0.00 | 6.1 | 2.45 | 0.88 | 1.07 / 1.33 | 0.86 / 0.94 |

Every read is right at every point and the margin at SAE is 100–124 mV ≥
75 mV (the '0' side sets it). The sense instant spans 3.4–16.1 ns (4.8×), the
need 2.4–9.5 ns (4.0×): on the schematic it tracks, at ts / t_need = 1.4–1.7.
The read cycle (CLK to PARK back) is 6.1 ns at ff 85 °C and 19.7 ns at ss
27 °C, against the bench's fixed 16 ns slot (which at ss 27 °C gave 77 mV,
just above the need). The write cycle is 6–8.5 ns (the bench's 9 ns slot);
SEL / write time = 2.8–3.8. The VR divider draws ≈ 80 µA while RA is high
(a cost per read; both its switches are off at rest, no standby current).

**Extracted** (`python -m umtile.periph.timing --extracted`: Magic PEX of the
block, the replica cells extracted with it; the data columns with the
extracted gc3t cell and CW = 0 as in §16; the amplifiers, decoder, RWL driver
and write drivers schematic; tt 27, ss 27, ff 85 °C; the benches start CLK
after a settled power-on: TCLK 22 ns for a read, 10 ns for a write):

| corner | RWL → SAE (ns) | t_need (ns) | slack (ns) | margin at SAE (mV) | D1 / D0 | read cycle (ns) | SEL width (ns) | write time (ns) | WD / WEB lead (ns) | WEB / WD tail (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 27 °C | – | – | – | – | – / – | – | 5.52 | 0.74 | 4.10 / 4.55 | 2.37 / 2.42 |
| ss 27 °C | – | – | – | – | – / – | – | 6.45 | 0.86 | 4.98 / 5.50 | 2.67 / 2.87 |
| ff 85 °C | 15.64 | 1.88 | 13.76 | 35 | 1.80 / 0.00 | 23.1 | 4.83 | 0.88 | 3.42 / 3.81 | 2.21 / 2.14 |

**The extracted read fails; the extracted write passes.** At tt and ss 27 °C
SAE does not come within the bench (48 ns after CLK); at ff 85 °C it comes
15.6 ns after RWL for a need of 1.9 ns, and by then the '0' line has drooped
(15 leaking neighbours): margin 35 mV < 75 mV. The write pulse and its order
hold (SEL 4.8–6.5 ns, 5.5–7.5 × the write time; every edge slower than on the
schematic by ≈ 2×, the delay pairs' 0.42/1.0 devices now driving spines and
tracks). Measured cause (waveforms of the tt 27 °C deck): the dummy cells sit
at VR = 0.63 V and RRWL at 1.80 V as drawn (4 write devices gated by VDD, 4
read devices by RRWL in the extracted netlist), but the replica line falls at
35 mV/ns, where on the schematic it falls the detector's ≈ 1 V in 9.4 ns (≈ 105 mV/ns): PEX puts 34 fF of parasitic
capacitance on RRBL (the 16 tiles' RBL metal, which the schematic replica has
not at all while the schematic data line has CW = 5 fF, plus the spine, the
met1 jog across to the column and the riser), about 2.7× the schematic line;
and the extracted data line reaches its need sooner (4.4 ns at tt 27 °C
against 5.9). The schematic sizing (n_rep = 4, detector at ≈ VDD/2) was set
without the replica's wiring, so it is ≈ 6–8× too slow once drawn. What is
left: carry the replica line's wire as a bench load in the schematic (as CW
for the data line), shorten RRBL's route (column beside the top tile's
spines), and raise the detector's threshold (a skewed inverter tripping at
≈ 1.4 V needs ≈ 0.45 V of swing instead of ≈ 1 V) with n_rep re-sized on the
extracted view — not done in this session.

**Update: the replica's wire in the schematic (issue 6, second pass).** RRBL
is now labelled in the layout, and `rrbl_load()` sums the Magic-extracted
parasitic capacitors on it: with n_rep = 10 (below) **27.6 fF to VSS and the
quiet nets + 7.7 fF to RRWL** (35.3 fF; of it 13.7 fF to VSS, 4.4 fF to the
column's WBL = VR, ≈ 5 fF to the divider's VRT node, 0.1–0.2 fF to each dummy
storage node). The schematic `timer` the benches simulate carries these as
`Timer.c_rrbl` / `c_rrbl_rwl` (`Cw_rrbl RRBL VSS`, `Cw_rrbl_rwl RRBL RRWL`:
bench loads like CW, written only with `wire=True`, never in the netlist LVS
compares); `test_replica_wire_load_matches_extraction` holds them within 10 %
of the extraction. With the wire and the old sizing (n_rep 4) the schematic
read at tt 27 °C comes 24.6 ns after RWL (need 6.0 ns): the schematic now
shows the extraction's failure. Changes: the detector inverter skewed (pfet
2.0/0.25, nfet 0.42/1.0: its threshold measured by a DC sweep is 0.84–0.86 V
at tt/ss/ff against 0.73–0.80 V for the 0.42/0.42 inverter — a skew does
not move it near the precharge level, the nfet's threshold sets it; a
0.42/4.0 nfet gives only 0.90–0.93 V and made the extracted read slower, not
kept) and **n_rep = 10** (8: ts / t_need 1.9 at tt 27 and ff 85 °C; 10: 1.6).
The route was not shortened in this pass.

Measured, schematic with the wire (`pytest tests/test_timing.py`, the module
fixture = `timing.run('short', points=tt 27, ss 27, ff 85 °C)`):

| corner | RWL → SAE (ns) | t_need (ns) | ts / t_need | margin at SAE (mV) | D1 / D0 | read cycle (ns) | SEL width (ns) |
|---|---|---|---|---|---|---|---|
| tt 27 °C | 10.01 | 5.97 | 1.68 | 126 | 1.80 / 0.00 | 13.0 | 2.72 |
| ss 27 °C | 18.71 | 9.48 | 1.97 | 119 | 1.80 / -0.00 | 22.3 | 3.23 |
| ff 85 °C | 3.96 | 2.37 | 1.67 | 123 | 1.80 / 0.00 | 6.7 | 2.41 |

Measured, extracted (`python -m umtile.periph.timing --extracted`):

| corner | RWL → SAE (ns) | t_need (ns) | ts / t_need | margin at SAE (mV) | D1 / D0 | read cycle (ns) | SEL width (ns) | write time (ns) | WD / WEB lead (ns) | WEB / WD tail (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 27 °C | 17.72 | 4.40 | 4.0 | 41 | 1.80 / -0.00 | 26.4 | 5.57 | 0.74 | 4.10 / 4.55 | 2.32 / 2.43 |
| ss 27 °C | 30.75 | 6.90 | 4.5 | 40 | 1.80 / -0.00 | 41.0 | 6.43 | 0.86 | 4.98 / 5.50 | 2.69 / 2.88 |
| ff 85 °C | 6.57 | 1.88 | 3.5 | 40 | 1.80 / 0.00 | 14.0 | 4.84 | 0.88 | 3.42 / 3.81 | 2.20 / 2.14 |

SAE now comes at every extracted point and both reads are right, but **the
extracted read still fails the margin** (40–41 mV < 75 mV) and the strict
xfail stays. The margin is the '0' side's, and it is not a matter of the
sense instant: on the extracted decks the '0' line is never 75 mV above
VREF — its smallest margin between RWL and SAE (`m0min_mv`) is 52 mV at
tt 27 °C and 53 mV at ff 85 °C, where the schematic has 135 mV — the column
with the extracted cell (CW = 0) lacks the '0' line's kick above VDD, the
open point of section 16 (precharge of RBL / IP and the reference with the
extracted cell). Two trials on the extracted view (build/ scripts, the
same benches, reads only): n_rep = 16 — RWL → SAE 12.3 / 21.0 / 4.6 ns at
tt 27 / ss 27 / ff 85 °C (ts / t_need 2.8 / 3.0 / 2.5), margin still
41 / 38 / 40 mV; a 3× replica precharge pfet — 18.3 / 31.8 / 6.8 ns, no gain.
Neither kept (n_rep 16 puts the schematic at ts / t_need ≈ 1.2 at tt 27 °C,
at the window's edge). So the extracted read cannot pass through the timer
alone: the timer's part is a ratio of 3.5–4.5 on the extracted view against
1.7–2.0 on the schematic. The views still disagree by
≈ 1.8× on RWL → SAE at tt 27 °C (17.7 against 10.0 ns) with the same RRBL
capacitance; measured on the two tt 27 °C decks (RRBL's waveform): on the
schematic RRBL is only precharged to 1.59 V when RWL rises (it is parked at
0 V between reads, and the schematic's precharge window, 1.1–1.6 ns, is too
short for ≈ 3× a data line's capacitance through the slice's precharge pfet),
on the extracted block to 1.81 V (its window is ≈ 4 ns: every control edge
is ≈ 2× slower) and RRWL's rise then lifts it to 1.94 V through the 7.7 fF;
and the extracted data line reaches its need sooner (4.4 against 6.0 ns).
What is left: precharge RRBL fully in both views (a replica precharge pfet
sized for its line; tried at 3× together with the 0.42/4.0 detector: the
extracted read came later, 20.1 ns at tt 27 °C, not separated), cut the RRWL
coupling (the RRWL and RRBL risers run side by side) and the VRT coupling by
the route, and a detector that really trips near VDD − |Vtp| (a pfet-input
stage), then re-size n_rep on the extracted view; n_rep cannot rise past 16
in one column. The layout with n_rep = 10 and the RRBL label is re-signed:
Magic drc(full) 0, KLayout sky130A_mr 0, netgen unique match with pins
(`test_block_drc_clean`, `test_block_lvs`). Planted faults now: the replica
without its wire (c_rrbl = c_rrbl_rwl = 0: SAE before the need at tt 27 °C,
slack < 0: caught) — every replica cell reading (16 against 10) is no longer
a fault the tracking check can see (ts / t_need ≈ 1.2, slack 1.18 ns > 0) —
and two extra strapped rows (LVS fails: caught).


**Layout.** Six slot-row tiles of the decoder's engine stacked (odd ones
mirrored; H = 7.26 µm), cut between gates; nets used in more than one tile
get a met1 spine in every tile (the spines line up). Each gate's nfets beside
its pfets, two gates' pfets in one nwell; the tile's full-height nwells are
clipped to the pfets they hold + 0.18 µm and ≥ 0.64 µm off the tile edges, so
stacked tiles keep nwell.2a at any x offset. Above the stack: the two
res_xhigh_po and the replica column (`gc3t_array(16, 1)` with its ring and
VSS ties: the array's own tile), joined by met1 jogs (rightmost spine lowest)
to met2 risers (RRBL's devices drawn first in the top tile, its spine only
there): RRBL is the column's RBL wire, VR its WBL wire, the word lines
of rows 0–3 go to RRWL (left) and VDD (right), the others end on the ring
(VSS). Block **65.6 × 106.1 µm** = 6959 µm² (tiles 41–66 µm wide × 43.6 µm,
column with ring 4.3 × 54.5 µm above them). Magic drc(full) 0, KLayout sky130A_mr (feol, beol,
offgrid) 0, netgen unique match with pins and properties (the column compared
as its own subcircuit). Ports: CLK, RD, WR (in), WEN, WEB, WD, PREB, PARK, ENB,
REN, SAE (out), VDD, VSS; CLK, RD, WR, WEN, WD, WEB on met2 track ends at
the block's left edge, ENB, PARK, PREB, REN, SAE, VDD, VSS on met1 spines near
the left edge (x 0.2–6.4 µm, y 36.3–43.6 µm). Not at the bank's pitch: it abuts nothing; it is wired
to the decoder's EN (WEN / REN — the bank still has one decoder and no
read/write gating, §18), the write-driver row's WEB, the WWL column's WD and
the read row's PREB / PARK / SAE and the divider's ENB.

**Planted faults** (tests/test_timing.py, both caught): every replica cell reading (n_rep
16): SAE comes before the real margin is there (slack < 0) and the read check
fails; the layout strapping two more replica rows to RRWL / VDD than the
netlist: LVS fails.


## 25. Write-enabled row decoder (issue 6)

Section 22's pattern test found that a read through the bank's own decoder
raised the row's write word line too (SEL and SELB rose together; the WWL
driver's pull-up follows SEL). The decoder (`umtile.periph.row_decoder`) now
has a write enable: `WRB = inv(WE)` once in the predecode (tile pre3, beside
PL2) and every row's output inverter replaced by `SEL_r = NOR2(SELB_r, WRB)`
(nfets 0.42/0.15 in parallel, pfets 0.84/0.25 in series, WRB's at VDD). WRB
runs as a third met1 spine (after VSS, VDD) over the row tiles and the
predecode, joined across the gap like VSS/VDD. WE is a decoder port (a met2
pin on its predecode track, like A0..A3) and so a bank port; a write raises
EN with WE high, a read EN with WE low (SELB_r alone).

Layout (`python -m umtile.periph.row_decoder --layout DIR`; tests/test_row_decoder.py):
row tiles stay at the gc3t row pitch (3.26 µm, row r's outputs in row r's
band); row-tile width 11.155 → 14.205 µm (+3.05 µm: the spine and the two
extra devices), predecode tiles +0.40 µm (the spine), decoder bounding box
22.735 → 23.135 µm wide. Magic drc(full) 0, KLayout (feol, beol, offgrid) 0,
netgen unique match with pins.

Decode bench (benches/row_decoder/decode.sp): the write walk as before (WE
high, 16/16 addresses one SEL and one SELB), then a read walk with WE low
(slots 18..33: every address pulls its one SELB low, no SEL rises), then WE
rises on address 2 (WE → SEL delay). `python -m umtile.periph.row_decoder`
(schematic, ps):

| corner | A → SEL rise / fall | A → SELB fall / rise | EN → SEL | WE → SEL | write / read walk |
|---|---|---|---|---|---|
| tt 27 | 446 / 469 | 306 / 406 | 452 | 434 | ok / ok |
| tt 85 | 446 / 458 | 312 / 393 | 438 | 439 | ok / ok |
| ss 27 | 507 / 548 | 345 / 465 | 539 | 497 | ok / ok |
| ss 85 | 508 / 539 | 353 / 454 | 527 | 503 | ok / ok |
| ff 27 | 394 / 401 | 271 / 354 | 378 | 381 | ok / ok |
| ff 85 | 393 / 390 | 275 / 341 | 365 | 383 | ok / ok |

Worst A → SEL/SELB at tt 85 °C 458 ps (§19's inverter output: 453 ps). The
extracted column's walk (tt 85 °C, 2.4 ns slots, both walks) passes in
tests/test_row_decoder.py (worst delay under 0.9 × 2.4 ns, the test's bound).

Bank (`python -m umtile.bank --no-pex`): Magic 0, KLayout 0, density 0, LVS
unique match with pins; new bank port WE; bank 95.975 × 164.140 µm
(15 753 µm², partial), decoder block 23.135 × 76.880 µm.

Pattern bench (`umtile.bank.pattern`, tests/test_pattern.py) now drives the
bank's own WE (no SEL cut, no bench-side decoder): schematic short form
(checker_march, rows 0, 5, 10, 15, 10 ms hold, 85 °C) 0 wrong bits of 128 at
tt and at ff. The extracted deck (tt, rows 0 and 15) does NOT run yet:
ngspice stops with "Timestep too small" (at the WE edge of the first write
in a one-write run, t = 1.10 ns, node v_wd_r13#branch) and the 10 ms run
read every bit as 0 V: open, to be fixed before the extracted row of the
pattern test counts. (Found and fixed in §27: negative drain areas from
the hierarchical extraction, and a write tail shorter than the extracted word
line's fall.)


## 27. The extracted bank's pattern test (issue 6)

Section 25 left the extracted pattern deck (`python -m umtile.bank.pattern
--view extracted`, the Magic extraction of the whole bank with every
parasitic capacitor) stopping in ngspice on "timestep too small" (node
`v_wd_r13#branch` / `v_wd_r11#branch`) and reading every bit as 0 V. Two
separate faults were behind it, one in the extraction and one in the bench's
write timing; with both fixed the deck runs to its end at tt, ss and ff, every
cell holds what was written, and what still fails is the read of a '0' beside
a '1' (below).

### 27.1 The extraction: negative drain areas from the hierarchical flow

The bank was extracted hierarchically (`extract all` on the bank's cell tree,
flattened by `ext2spice hierarchy off`; Magic 8.3.629). That netlist gave
**seven nfets negative junction sizes**: the RWL drivers of rows 1, 3, …, 13
of `rwl_col16_0` (not row 15; the column's tiles alternate mirrored and not,
row 0 mirrored) had `ad = −3.59098 pd = −33.745` on their drain (RWL_r⟨k⟩)
(`grep -E "(ad|as|pd|ps)=-" bank16x16.pex.spice`: 7 lines). The value is the
device's own drain (0.2394 µm², 2.25 µm) minus the whole sub-column's VSS
diffusion (3.8304 µm², 36 µm: what the same nfet gets as its *source* when
`rwl_col16` is extracted on its own, where every drain is right). The .ext
files carry no such correction on RWL (the parent's `merge` records for the
RWL nets touch only the metal classes): ext2spice's flattening misassigns it.
A negative AD/PD gives the BSIM4 drain junction a negative capacitance and a
negative saturation current; ngspice's Newton iteration then fails at the next
fast edge after a long step. Measured with this section's bench timing
(27.2), rows 0 and 15, on the hierarchical netlist
(`python -m umtile.signoff.pex build/bank/bank16x16.gds bank16x16 --out build/hier`)
as extracted and with the seven values set to 0 (`sed -E 's/ (ad|pd|as|ps)=-[0-9.]+/ \1=0/g'`),
each run by `pattern.run('short', ('tt', 'ss'), view='extracted', rows=(0, 15),
save=False, net=pattern.pattern_netlist(F, 'extracted', OUT))`:

| netlist | tt 85 °C | ss 85 °C |
|---|---|---|
| hierarchical, as extracted | timestep too small at 10.0001 ms, `v_wd_r11#branch` | timestep too small at 20.0001 ms, `m.xb.x20.msky130_fd_pr__nfet_01v8#dbody` (X20 = RWL_r1's driver nfet, ad < 0) |
| hierarchical, the 7 negative values set to 0 | completes, 0 wrong ('0' margin −87 mV, 27.3) | completes, 0 wrong (−46 mV) |

An earlier pair of runs (tail 4.0 ns, SAE 2 ns) gave the same picture: as
extracted, tt and ss stopped (ss at X8 = RWL_r13's nfet) and ff ran through;
with the values at 0 all three ran. The stop depends on the step sequence; a
run that gets through is no evidence for the netlist.

(The `v_wd_r<k>#branch` reports name a row with a negative drain: WD_r⟨k⟩
couples 0.039 fF to RWL_r⟨k⟩.) The same hierarchical flow also **drops 636
capacitors** (12.2 fF, mostly WWL-column VSS to the RWL lines: the parent
names nodes `wwl_col16_0/a_673_…#` that the column names otherwise; "no such
node" in the extraction log) and **counts the array's couplings twice on
some rows**: summed capacitance per net, hierarchical against flat —

| net | hierarchical (fF) | flat (fF) | from one extracted cell × 16 |
|---|---|---|---|
| WWL_r⟨k⟩, 16 rows | 11.24 … 18.56 | 18.55 … 18.59 | — |
| RWL_r⟨k⟩, 16 rows | 11.68 … 18.04 | 17.32 … 18.68 | — |
| RBL_c⟨k⟩, 16 columns | 27.17 … 27.97 | 20.32 … 21.36 | array part 14.2 (0.886 fF a cell) |
| RBL_c2 – WBL_c2 | 4.70 | 2.52 | 2.32 (0.145 fF a cell) |
| total | 4229 fF, 13 878 C | 4039 fF, 14 259 C | |

Rows and columns drawn alike should carry the same load (the flat
extraction's do, within 8 %), and the cell extracted alone
(`gc3t_w0p5l0p15_s0p84l0p94_r0p84l0p15_c1p155x1_vb_lvt` from the bank's GDS)
agrees with the flat numbers. **Fix: the bank is extracted flat.**
`umtile.signoff.extract.extract(..., flat=True)` / `pex(..., flat=True)` /
`python -m umtile.signoff.pex GDS CELL --flat` runs Magic's `flatten
<cell>__flat` and extracts that (capacitance only), then writes the netlist
as `<cell>`'s with the hierarchical '.'-names of `flatten` written with '/'
(`rwl_col16_0/RWL_r5`, as before) and every node Magic names after its
position (`a_<x>_<y>#`, no label) prefixed with the top cell's child instance
whose box holds that position (`row_decoder_0/a_n10306_8790#`; the boxes are
read from Magic before it flattens, the smallest box that holds the point
wins), as the hierarchical flow prefixes a subcell's unlabelled node with
its instance. Only node positions are rewritten; two names that would become
one are an error. The prefix matters for main's `bank.bench_cut` (h-place),
which cuts the hold loop out of the extraction by its `hold_loop_blk_0/`
prefix: on main's bank (loop and timer placed; `git archive main` in /tmp with
this branch's extract.py / pex.py) the hierarchical extraction has 3713
devices and **14** negative AD/AS/PD/PS values, the flat one 3713 and 0, and
`bench_cut` removes the same 513 devices from both and keeps the same 3200
(compared as multisets of model, w, l). `umtile.bank` uses it in
`signoff()` and `netlists()` (two one-line changes). Measured
(`python -m umtile.signoff.pex build/bank/bank16x16.gds bank16x16 --out DIR
[--flat]`): flat 2962 devices (the same devices and sizes), 0 negative
values, 0 "no such node", 17 s; hierarchical 61 s. The layout, its DRC and
LVS are unchanged (LVS keeps its own hierarchical extraction). Checks:
tests/test_pattern.py (no negative AD/AS/PD/PS in the bank's extraction; the
16 WWL and 16 RWL loads within 10 % of each other), tests/test_signoff.py
(`--flat` on a two-instance cell: same device count, the cell's own
subcircuit, '/' names).

Other blocks still use the hierarchical flow (the timer's block of §24, the
hold loop, the read row on its own); whether they carry the same errors was not
checked here.

### 27.2 The write: WEB released the bit line before the word line was off

With any netlist that runs, §25's timing lost every '1' written on the
extracted bank (the hierarchical netlist with the seven values set to 0, tt,
rows 0 and 15: 32 of 64 wrong, every '1'). Waveforms (one write of row 0, tt
85 °C, main's timing, the hierarchical extraction as on main): EN
falls at 5.0 ns into the slot, SEL_r0 falls 1.2 ns later, WWL_r0 is still at
1.84 V when WEB rises 1.5 ns after EN and 1.10 V 0.5 ns later; WEB high drives
the idle bit line's 0 V through the still-open write device, and the storage
node falls from 1.19 V to −0.01 V. The extracted word-line path is about twice
the schematic's delay (decoder EN → SELB, SEL → WWL's two-step pull-down with
N5 1.0/0.15). Measured, EN at 50 % falling → WWL below 0.05 V (one write each
of rows 0 and 15, `build/sim` probes of the flat extraction; the two rows
alike to 0.05 ns):

| | ff 85 °C | tt 85 °C | ss 85 °C |
|---|---|---|---|
| extracted bank | 2.2 ns | 2.8 ns | 3.6 ns |
| schematic bank | — | 1.4 ns | — |
| control timer, extracted, WEN fall → WEB rise, n_tail 1 | 2.5 ns | 2.9 ns | 3.4 ns |
| control timer, extracted, n_tail 2 | 6.5 ns | 7.6 ns | 9.3 ns |

The timer figures are its own extracted block (`umtile.periph.timing.run_extracted(points=(("tt",85.0),("ss",85.0),("ff",85.0)), tm=Timer(n_tail=1|2), save=False)`;
WEN fall → WEB rise = cycle − WD tail − WEN delay − WEN width; n_tail 2 needs
the write bench's TEND at 50 ns). **Bench fix: WEB (and WE) rise 4.5 ns after EN
falls (was 1.5), WD 0.5 ns later, write slot 12 ns (was 9).** 4.5 ns is above
the extracted bank's slowest need (3.6 ns at ss) and inside what the timer
makes with its tail chain (n_tail 2); once the word line is off, a longer tail
changes nothing in the cell, so the bench is not kinder than that timer. A
finding for the timer: with n_tail 1 its extracted tail is 0.2 ns short of the
extracted bank's at ss 85 °C, and its check (`TAIL_WEB`, SEL falling 0.5 ns
before WEB) measures from SEL, where the extracted word line needs 0.8–1.4 ns
more.

**Read: SAE held 4 ns, D sampled 0.2 ns before SAE falls** (was 2 ns / 1.8 ns,
read slot 20 ns). The extracted timer holds SAE 4.0 / 4.7 / 5.6 ns at ff / tt
/ ss 85 °C and samples D at its end (its read bench, same run); the amplifier
resets D when SAE falls. With the 1.8 ns sample the extracted ss latch had not
resolved ('1's at D = 1.2–1.4 V: the 29 wrong of the table above; §22 saw the
same). The timer's extracted RWL → SAE is 6.6 / 9.8 / 15.3 ns and its
precharge 3.3 / 4.0 / 4.9 ns at ff / tt / ss 85 °C; the bench keeps its 3 ns
precharge and SAE 10 ns after RWL (§22).

### 27.3 Results and the read of a '0' beside a '1'

Every figure: 85 °C, checker march, 10 ms holds at VNEG = −0.30 V; wrong =
bits read wrong; lowest '1' = lowest storage node of a '1' just before its
read; '0' margin = the smallest V(RBL) − VREF of a '0' as SAE starts to rise
(`m<k>_<c>` in the deck, `m0_min_mv` in the results; a '1' must sit below, a '0'
above the reference).

| command | view | corner | rows | bits | wrong | lowest '1' | '0' margin | wall (2 cores) |
|---|---|---|---|---|---|---|---|---|
| `python -m umtile.bank.pattern --view extracted --corners tt,ss,ff --rows 0,5,10,15` | extracted (flat) | tt | 0, 5, 10, 15 | 128 | **20** | 0.830 V | −122 mV | 474 s for the three |
| | | ss | | 128 | **0** | 0.774 V | −91 mV | |
| | | ff | | 128 | **21** | 0.793 V | −128 mV | |
| tests/test_pattern.py (`short_ext`) | extracted (flat) | tt | 0, 15 | 64 | **7** (strict xfail) | 0.832 V | −120 mV | 107 s |
| tests/test_pattern.py (`short`) | schematic | tt / ff | 0, 5, 10, 15 | 2 × 128 | **0** / **0** | 0.829 / 0.769 V | +38 / +47 mV | 118 s |

The write and the hold pass everywhere: every storage node holds its value
after 10 ms (the lowest '1' 0.77–0.83 V, above the read's V_min of 0.60 V, the
same on the even rows 0, 10 and the mirrored rows 5, 15 at every corner:
§22's weak write of the mirrored rows at ss is not there with the flat
extraction and this timing), every '1' reads right, and the reference has
settled by SAE in the reads probed (1.776–1.778 V at tt, also in the first read
after a hold, where it starts from 0 V; §22.1's late reference was measured
with §21's slice, which is not on main). **Every wrong bit is a '0'
whose mirrored neighbour column reads a '1'.** The bit lines of columns
(1, 2), (3, 4), …, (13, 14) face each other across the mirror line of the
array: the flat extraction puts 2.53 fF between them (of 21.4 fF on each line;
0.28 fF across the other column edges). When the '1' line falls the full
1.85 V, the '0' line beside it follows by 2.53 / 21.4 × 1.85 ≈ 0.22 V
(measured 0.19 V: 1.846 V after the precharge kick, 1.659 V at SAE), from
60 mV above VREF to 120 mV below it. The per-'0' margins of the run above
(`build/sim/.../ngspice.log`, the `m` measures):

| '0' read | tt: margin / right | ss | ff |
|---|---|---|---|
| neighbour '0' or none (columns 0, 15) | +32 … +62 mV / 8 of 8 | +37 … +79 mV / 8 of 8 | +33 … +51 mV / 8 of 8 |
| neighbour '1', read after a write or a hold | −122 … −98 mV / 35 of 35 | −91 … −56 / 35 of 35 | −128 … −113 / 35 of 35 |
| neighbour '1', read right after a read | −121 … −119 mV / 1 of 21 | −91 … −86 / 21 of 21 | −126 … −125 / 0 of 21 |

With a margin of −90 to −130 mV the decision is the amplifier's: the
extracted slice's systematic offset is −147 mV in the '0' direction (§16),
so such reads sit close to its balance point; the latch then resolves slowly
(tt, row 15 column 2, the last read: OUTP / OUTN 0.82 / 0.78 V 1.9 ns after
SAE, apart only 3.8 ns after) and which way depends on the state the previous
operation left (reads right after another read come out '1' at tt and ff).
What-if (scratch, not a design change): the same tt run with the 15
RBL–RBL capacitors deleted from the netlist reads **0 wrong**. So the
extracted bank's read fails on the coupling of facing read bit lines, on a
reference 60 mV under the precharged line, and on an amplifier offset larger
than either; a bench timing the control timer produces cannot avoid it: the
'0' line is below VREF from about 3 ns after EN rises on (tt, probed), while
the timer's extracted SAE comes 9.8 ns after RWL. The test stays a strict xfail stating
these figures, and a new test (`test_extracted_deck_runs_writes_and_holds`)
asserts what passes: the deck runs to its end, every cell holds its value,
every '1' reads right and every '0' without a '1' beside it sits above VREF
and reads right.

**What is left (not done here).** One of: (a) keep facing read bit lines
apart — draw the array's columns so that a write bit line (held at 0 V by the
write drivers in a read) is the line across the mirror edge, or a VSS shield
there; (b) an SAE that tracks the '1' line on the extracted bank (§24's open
replica: estimated, at the need instant — the '1' line 135 mV down — the '0'
line would have drooped ≈ 0.12 × 135 mV ≈ 16 mV, not 190); (c) a reference and an amplifier without the −147 mV offset
(§16), with the reference placed for the extracted lines. (a) removes the
cause; (b) and (c) are open points of §24 and §16 already.

**Cost.** tests/test_pattern.py, `taskset -c 2,3 pytest -n 0 --durations=0`
(two cores, other helpers' runs on the machine's other cores): 9 passed, 1
xfailed, wall 272 s (§22: 366 s): bank build and flat extraction 6 s, the
schematic short form (tt and ff on the two cores) 118 s, the extracted deck
(tt, rows 0 and 15, one core) 107 s, the planted fault 29 s, the parse-mode
check 11 s; run again after the last change with tests/test_signoff.py: 220 s
for test_pattern (the same 7 wrong). tests/test_standby.py, tests/test_datasheet.py and
tests/test_signoff.py on the flat extraction: 20 passed, 290 s.


## 28. The hold loop and control timer in the bank (issue 6) [bank_area]

The last two blocks are placed, and the bank is laid out whole. `umtile.bank`
calls the blocks' own layout functions (`hold_layout.loop_block`,
`timing.block`), reads their outlines and pins, and searches their shapes for
landings (`_landing`). Nothing is copied from the blocks, so a change in the
loop's outline (h-xloop) or the timer flows through.

**Floorplan** (x to the right; the origin is the array's lower-left cell
corner; picture `docs/bank_layout.png`):

```
 hold loop   | decoder | RWL | WWL column (DNW) | array
 (mirrored:  |---------+-----+------------------+ write-driver row
  spines on  | predecode |  corner (VNEG, NWISO) | ref. divider | read row
  its right) |-----------------------------------------------------------
             | control timer (logic tiles, VR divider, replica column)
```

* **Hold loop.** The loop is 74.3 × 278.0 µm: the level detector's resistor
  bank sits on the oscillator, which sits on the pump, with the reservoir MIM
  over the oscillator. The loop is taller than everything else together
  (164.1 µm for the former bank, plus 106.1 µm for the timer under it), so it
  stands upright on the bank's left and sets the bank's height. It is mirrored
  about y (GDS: mirror about x, then 180°), so that its shared met1 spines
  (VNEG outermost, then VSS, VDD) face the bank. Its right edge is GAP_LOOP =
  1.0 µm from the decoder and the timer. That gap leaves room for one met3
  jog (0.34 + 2 × 0.30 µm), used only if a landing cannot be level; two jogs
  raise an error. The bank also draws DRC-clean with a 0.5 µm gap and no jog
  (47 470 µm², `GAP_LOOP` = 0.5, Magic and KLayout 0). The loop's top is level
  with the bank's top (the WWL column's ring). Its pump's DNW (bottom right)
  ends 1.4 µm from the timer's left edge; the timer's nearest nwell is 11.8 µm
  further in (its bottom tiles; 8.2 µm over all its tiles; nwell.7 needs
  4.5 µm).
* **Control timer.** The timer sits GAP_T = 2.0 µm under the read row's
  ring, with its left edge flush with the decoder's. All of its ports are on
  that edge, facing the loop. It spans y −218.65 … −112.55 µm. The loop
  spans −224.44 … 53.59 µm and covers it, so the timer adds no height.
* **Other arrangements measured on the same blocks:**
  * the loop turned 90° under the rest, with the bank and the timer side by
    side above it: 278.0 × 239.4 µm = 66 560 µm²;
  * the timer beside the array on the right: 237.8 × 278.0 µm ≈ 66 100 µm².
  
  The chosen arrangement is the smallest rectangle of the three. The loop's
  height leaves no better choice while the loop is one rigid 74 × 278 µm cell.

**Areas** (`python -m umtile.bank --out build/bank --png docs/bank_layout.png`;
bounding boxes from `Cell.bbox`):

| block | bbox (µm) | µm² |
|---|---|---|
| gc3t array with ring | 34.400 × 54.460 | 1 873.4 |
| WWL driver column | 38.020 × 56.055 | 2 131.2 |
| RWL driver column | 2.615 × 52.160 | 136.4 |
| write-driver row | 33.780 × 22.880 | 772.9 |
| row decoder | 23.135 × 76.880 | 1 778.6 |
| read row with ring | 36.340 × 84.520 | 3 071.5 |
| reference divider | 12.515 × 17.425 | 218.1 |
| **control timer** | 65.585 × 106.100 | **6 958.6** |
| **hold loop** | 74.265 × 278.025 | **20 647.5** |
| sum of the blocks | | 37 588.2 |
| **bank bounding box** | **171.240 × 278.025** | **47 609.0** (§25: 95.975 × 164.140 = 15 753, partial) |

`Bank.missing` is empty, so the bank_area point is the measured bounding box
of the whole bank. It is no longer marked partial
(build/results/bank/bank_area.json: `partial: false`). `python -m umtile.spec
check` gives **4.761e+04 µm² FAIL** against the 7500 µm² limit, 6.3 × over.
The loop alone (20 648 µm²) is 2.75 × the limit and 43 % of the bank. The
detector's res_xhigh_po strings are most of the loop (§20). The timer adds
6 959 µm² (15 %). Its logic tiles are 41–66 µm wide, and only its 4.3 µm
replica column is at the array's pitch.

**Routes** (straps keyed for the planted faults; every met3 wire is 0.34 µm):

* **VNEG.** The WWL column's VNEG spine (met1) is extended 3.5 µm down, out of
  the column, through its DNW ring (li only there), into the corner under the
  column. There it stacks to met3 at (−37.78, −3.47). The met3 runs 22.6 µm
  down the corner to y = −25.72, 1.0 µm under the predecode block, then
  28.6 µm left under the predecode to the loop's VNEG spine at x = −66.01,
  where it stacks back to met1. The VNEG net stays a bank port (`EXPORTED`):
  the loop drives it, it can be observed, and the benches force it.
* **PWISO** (the column's isolated p-well: the body of N4, N_a and N5; its li
  pin is on N4's tap in row 0) is tied to VNEG: an mcon on the tap, then met1
  0.9 µm onto the VNEG spine. The met1 between them is asserted empty.
  **NWISO** (the column's DNW ring) is tied to VDD: a li → met3 stack on the
  ring's bottom side, then met3 to the lower VDD bus. These are the levels the
  benches always set. Both wells leave the port list. The p-well stays its own
  net inside `wwl_col16`, so a missing DNW would still join PWISO, now VNEG,
  to the substrate (VSS): LVS catches it.
* **Loop VDD and VSS.** The upper VDD bus (met3, y = 53.26) is extended from
  the decoder's VDD spine to the loop's VDD spine. The decoder's VSS spine is
  extended up to y = 52.60, with met3 from there to the loop's VSS spine.
  Both landings are level, so there is no jog. VSS is also joined through
  the substrate, as for every block.
* **Timer VDD and VSS.** The timer's VDD and VSS spines are extended up past
  their tops, above its jogs. Met3 runs from there to the loop's VDD and VSS
  spines at y = −171.76 and −170.96.
* **Loop internal nets.** The loop's other ports (EN, DEB, SC, CKB, CKP,
  CKPB, VBP, VBN: internal nodes that are pins only for its own benches) stay
  inside the bank as HL_⟨name⟩ (`Block.local`).
* **Not routed** (`Bank.unrouted`, printed by `python -m umtile.bank` and
  stored in the area point):
  * The timer's outputs are bank ports of their own: T_WEN, T_REN, T_WEB,
    T_WD, T_PREB, T_PARK, T_ENB, T_SAE. Its inputs CLK, RD, WR are bank
    inputs.
  * The decoder's EN would need WEN or REN, which takes an OR gate that is not
    drawn, and its WE a write level. The bank drives one WD_r⟨k⟩ per row
    (only the written row leaves hold, §22), while the timer has one WD.
  * The pattern and standby benches drive EN, WE, WEB, WD_r⟨k⟩, PREB, PARK,
    SAE and ENB directly. Those ports are kept as they were.

**Sign-off of the whole bank.** Command: `python -m umtile.bank --out
build/bank --png docs/bank_layout.png`, `taskset -c 4,5`, 84 s in all:

| check | result | time |
|---|---|---|
| Magic drc(full) | 0 | 8.9 s |
| KLayout sky130A_mr.drc (feol, beol, offgrid) | 0 | 7.7 s |
| netgen LVS | unique match, pins and properties | 26.6 s |
| kit density deck | 0 (li1 0.045, m1 0.070, m2 0.114, m3 0.091, m4 0.047) | 2.5 s |
| Magic extraction with capacitances | 3713 devices, 16 293 capacitors, 6924 fF (§25's bank: 2962 devices) | 31.1 s |
| picture | docs/bank_layout.png, 248 kB | 2.1 s |

Notes on the sign-off:

* **No black boxes of our own cells.** Every cell of ours is compared as a
  subcircuit, including `hold_loop_blk`, `hold_pump`, `hold_osc`, `hold_det`,
  `timer` and `timer_rep`. The only black boxes are the kit's devices.
* **Magic checks the subcells.** A met1 sliver planted 0.05 µm from the
  loop's VNEG spine, inside the loop cell, gave 10 Magic errors (met1.2,
  met1.1, met1.6). Run as a scratch script, not a test.
* **Port errors in subcircuit compares.** Two subcircuits match "uniquely
  with port errors":
  * `wwl_col16`: its N3 wells M_r⟨k⟩, as on main before this change (§25's
    bank report has the same one).
  * `hold_loop_blk`: Magic makes the pump's isolated p-well
    (`hold_pump_0/PW`) a pin of `hold_loop_blk` when the loop is a subcell.
    As the top cell, in its own sign-off, it has no such pin.

  In both cases netgen adds the pin, the subcircuits match, and the bank's top
  matches uniquely with pins. tests/test_bank_layout.py asserts that these are
  the only port errors, with exactly these extra pins. Making PW a port of the
  loop's netlist (`hold_layout.loop_block`) would remove the second one. That
  is left to the loop's owner.

**The benches' netlists** (`umtile.bank.netlists` → `bench_cut`; written as
`<out>/bank16x16.bench.spice` and `.pex.bench.spice`):

* **What is cut.** The pattern and standby benches run the bank's own LVS
  reference netlist and its Magic extraction with the hold loop cut out. The
  loop's oscillator runs free, because it clocks the detector. A 10 ms hold
  would therefore resolve every oscillator period, and a DC operating point
  would put the ring at its metastable point. So VNEG comes from the benches'
  source, as before, and the standby bench adds the loop's own measured
  current.
  * Schematic: the loop's instance line goes.
  * Extracted (flat): every device and capacitor on a node under Magic's
    `hold_loop_blk_0/` goes: 513 devices (3713 → 3200) and 1535 capacitors
    (16 204 → 14 669). One device of the loop has only bank nets and stays:
    the reservoir MIM (VNEG–VSS, 38.7 × 38.7 µm), harmless with VNEG from a
    source.
* **What stays.** The timer stays, at rest: CLK, RD and WR are tied to VSS
  and taken off the port list. Its outputs are left open. The benches needed
  no change to drive the bank; tests/test_pattern.py now counts 8 blocks in
  the cut.
* **Wells in the benches.** Standby.sp's sources for PWISO and NWISO now
  drive nothing and read 0. Those wells' currents are in ivneg_na and
  ivdd_na.

The timer's leakage in hold adds to the bank's own standby current. Same
bench (`umtile.bank.standby.run` with the loop current set to 0), on the cut
netlists, against §25's bank:

| view, 85 °C | §25 bank (nA) | with the timer (nA) | timer's part (nA) |
|---|---|---|---|
| schematic tt | 3.929 | 4.156 | 0.23 |
| schematic ff | 10.244 | 11.028 | 0.78 |
| extracted tt | 3.692 | 3.906 | 0.21 |

VNEG's load is unchanged: 0.095 / 0.231 / 0.080 nA, now all on VNEG (PWISO
tied). The timer's DC state is at rest (sub-nA), not a metastable latch.

**Tests** (`taskset -c 4,5 pytest -n 0`, two cores, other helpers on the
machine's other cores):

* **tests/test_bank_layout.py: 12 passed in 137 s.** main's version in the
  same session took 108–127 s (10 tests).
  * New: the loop and the timer placed and wired (spine landings, the VNEG
    spine extended out of the column, VNEG = PWISO = the loop's VNEG and
    NWISO = VDD in the netlist), the area point not partial, the bench cut.
  * LVS: the new cells compared, the port-error allowance above, and VNEG as
    one net in the extracted layout.
  * Planted faults: the WWL_r5 strap and the VNEG run under the decoder left
    out together. One LVS run for both, to keep the file's time: two nets
    more. In the extracted layout the column's WWL_r5 is apart from the
    array's, and the loop's VNEG apart from the WWL column's.
* **tests/test_pattern.py: 8 passed, 1 xfailed in 289 s.** The schematic
  short form reads 0 wrong bits at tt and ff with the timer in the netlist.
  The extracted deck still fails (strict xfail). It now stops at
  t = 20.0001 ms ('timestep too small', v_wd_r11#branch), where the xfail's
  reason says 2.10 ns.
* **tests/test_standby.py: 3 passed in 251 s**, and 371 s in a second run
  with the final code, on a machine at load average 11. Of this, 217 / 322 s
  is the fixture, which ran the loop's own bench at tt and ff: this worktree
  had no loop result file.
* **tests/test_datasheet.py: 5 passed in 1 s** (both runs).

**Left open.**

* Wiring the timer's outputs into the bank. This needs:
  * an OR of WEN and REN for the decoder's EN, and a write level for WE;
  * a per-row WD, or a WD gated by the decoded row;
  * the benches driving CLK, RD and WR instead of the eight controls.
* The loop's PW as a pin of `hold_loop_blk`.
* The area. The loop's detector is the first thing to shrink: a bank under
  7500 µm² cannot hold a 20 648 µm² block.


## 29. CI time: ngspice's OpenMP threads (harness)

**Measured.** The full suite on two cores (a fresh clone of main at 7467f59
with h-place merged, `CI=true PYTEST_ADDOPTS=--durations=60 taskset -c 6,7
bash .ci/run`): 248 passed, 4 xfailed in **6017 s (100 min)**, against the
60 minutes the brief allows. Its stage table put tests/test_refresh_timer.py
at 2358 s and tests/test_level_detector.py at 2181 s, yet the refresh-timer
test alone on one core (`taskset -c 2 pytest -n 0 tests/test_refresh_timer.py`)
took **130 s**. One of its trip batches (13 points, 30 ns each,
benches/refresh/trip.sp) ran 185 s in the CI run and 7.2 s alone
(`taskset -c 4 ngspice -b run.sp`).

**Cause.** ngspice here is built with OpenMP (`ldd $(which ngspice)`:
libgomp) and sets two threads per deck itself (its spinit: "default (if
compiled with --enable-openmp) is: 2"), whatever OMP_NUM_THREADS says.
libgomp's waiting threads spin. With two pytest-xdist workers on two cores,
each running one deck, four threads spin for two cores. The same deck, two
copies at once on two cores (`taskset -c 4,5`, /tmp copies):

| threads / wait policy | wall per deck |
|---|---|
| alone, one core (libgomp throttles its spin when it has fewer cores than threads) | 7.2 s |
| two at once, default (2 threads each, spinning) | **182.7 s / 182.7 s** |
| two at once, OMP_NUM_THREADS=1 (ignored by ngspice) | 182.7 s / 182.8 s |
| two at once, OMP_WAIT_POLICY=passive | 6.2 s / 6.0 s |
| `set num_threads=1` in the deck folder's .spiceinit | 5.8 s |

**Fix** (`umtile/sim`, `one_thread`, `NGSPICE_ENV`): every deck the harness
runs gets `set num_threads=1` as the first line of its folder's .spiceinit
(lines a bench wrote there, such as the pattern bench's `set ngbehavior=hs`,
stay after it) and runs with OMP_WAIT_POLICY=passive. The harness already runs
one deck per core (`sim.workers`), so one thread per deck loses nothing.
tests/test_sim.py `test_ngspice_runs_one_thread_and_keeps_a_benchs_spiceinit`
reads `num_threads` and `ngbehavior` back from inside ngspice.

**After** (the same command on a fresh clone of 36bb0e7): 253 passed,
1 failed (below), 4 xfailed in **1744 s (29 min)**; the stage table's sum of
test time fell from 11 953 s to 3448 s. The failure was
test_pattern's word-line count: the control timer placed in the bank (§28) brings
its replica column's `timer_0/timer_rep_0/RWL_r0` into the flat extraction;
the test now leaves the timer's nets out of the bank's word lines.

| test file (2 cores, summed s) | before | after |
|---|---|---|
| test_refresh_timer | 2358 | 194 |
| test_level_detector | 2181 | 188 |
| test_sense_amp | 1233 | 431 |
| test_gc3t_bench | 763 | 280 |
| test_pump | 577 | 97 |
| test_standby | 571 | 144 |
| test_pattern | 433 | 331 |
| all | 11 953 | 3448 |

At the end of the session (main at 8e172d5: §28, §27, §30 merged, atomic
netlists), the same command on a fresh clone: **259 passed, 0 failed,
3 xfailed; make test 2078 s (34.6 min) on two cores**, tools and set-up
included.

## 30. Read bit lines apart in the array (issue 6)

Section 27.3 left the extracted bank reading 20 / 0 / 21 of 128 bits wrong at
tt / ss / ff (rows 0, 5, 10, 15): every wrong bit a '0' whose neighbour
column read a '1'. The gc3t columns are mirrored in pairs (the tile mirrors
in x: the p-tap band straddles its left edge and the WWL poly head its right
edge, each shared by the two columns), so the read bit lines of columns
(1, 2), (3, 4), … (13, 14) run side by side across the mirror line, 1.05 µm
apart (met2 centres 0.655 µm either side of it), and the write bit lines of
(0, 1), (2, 3), … likewise across the other edges.

### 30.1 Where the coupling is

`python -m umtile.bank.coupling NETLIST` (new: sums every capacitor of an
extraction per column edge; RBL_c⟨k⟩ / WBL_c⟨k⟩ bare or under one instance,
so the control timer's replica column, `timer_0/timer_rep_0/WBL_c0`, is not
counted) on main's bank (`python -m umtile.bank --out build/bank`, flat
extraction) and on each block extracted alone from the bank's GDS
(`python -m umtile.signoff.pex build/bank/bank16x16.gds CELL --flat --out DIR`):

| RBL–RBL across the mirror edge (1, 2) (fF) | main | with the shields (30.2) |
|---|---|---|
| gc3t array alone (`gc3t_a16x16`) | 2.125 | **0.000** |
| write-driver row alone (feed-throughs, DB tracks between them) | 0.068 | 0.068 |
| read row alone (`read_row16`, not changed here) | 0.191 | 0.191 |
| **whole bank** (straps across the ring and the gaps included) | **2.527** | **0.219** |

(The blocks alone do not add up exactly: a block extracted alone has no
neighbour and no shield strap at its edges.) The array held 84 % of it: the
met2 bit lines over 54 µm, and, with a met2 shield alone, 0.16 fF more
between the two columns' RBL contact pads (li and met1) on the row edges
where the RBL contact is shared by two rows.

### 30.2 The options, measured

`python scripts/rbl_options.py` (new): a 16 × 4 array of each option, Magic
drc(full) and KLayout (feol, beol, offgrid) of the array, its flat
extraction, couplings of column 1's RBL (fF):

| option | pitch (µm) | DRC Magic / KLayout | RBL–RBL (1,2) | RBL–RBL (0,1) | RBL–WBL across an edge | C(RBL_c1) |
|---|---|---|---|---|---|---|
| main (mirrored, nothing between) | 1.995 × 3.260 | 0 / 0 | 2.125 | 0.065 | 0.011 | 13.74 |
| VSS met2 shield on the mirror edge, 0.26 wide, met2 only | same | 0 / 0 | 0.157 | 0.065 | 0.011 | 14.49 |
| **the same, with li / met1 between the RBL contact pads (drawn)** | same | 0 / 0 | **0.000** | 0.065 | 0.011 | **14.63** |
| the same, 0.50 wide | same | 0 / 0 | 0.000 | 0.065 | 0.011 | 15.07 |
| columns unmirrored (prototype) | same | 0 / 0 | 0.092 | 0.092 | 2.740 | 13.94 |

* **Unmirrored columns.** What the mirroring shares is the p-tap band (tap,
  its licon at x = 0, psdm, the VSS li band: 0.235 µm into the neighbour)
  and the WWL poly head with its licon, mcon and li (centred on the right
  edge); no diffusion, no well (all nfets in the substrate; the lvtn region
  only abuts). The prototype takes the tap band into the cell (tap from
  x = 0.135, psdm from 0.01, li from 0.175, the licon at x = 0 left out)
  and keeps the WWL head on the edge (the right neighbour's left edge is
  empty at that height): it tiles unmirrored at the same pitch, DRC clean.
  Each RBL then faces the WBL of the column on its left (2.74 fF, a line
  the write drivers hold at 0 V in a read). But the write-driver row is
  drawn mirrored (its slot-row tile abuts its mirror image) and the read
  row too (`umtile/periph/sense_amp.py`, another helper's): the odd
  columns' RBLs would need a 0.685 µm jog between the write-driver row and
  the read row, and the read row's own facing RBLs (0.191 fF) would stay.
* **Reordering the tracks.** With mirrored columns the track nearest an
  edge faces its own kind across it, whatever the order: no order of the
  two met2 tracks puts a WBL across an RBL. Moving the RBL away from the
  edge takes a met1 jog at every contact and moves the RBL x of every block
  below; not pursued.
* **A VSS shield on the mirror edge** (chosen): no area, no change of pitch
  or of any bit-line x, nothing to redraw below the array; it couples the
  facing RBLs least (0.000 against 0.092 per edge for the unmirrored
  prototype, which has an RBL–RBL coupling on both sides); its cost is
  0.7 fF more on each RBL than the unmirrored option (14.63 against
  13.94 fF in 16 rows, +6 % on main's 13.74). A wider shield adds load and
  removes nothing more.

### 30.3 What is drawn

* **Cell** (`umtile/cells/gc3t.py`, `GC3T.rbl_shield = 0.26`, name suffix
  `_sh0p26`; `_draw_rbl_shield`): a VSS met2 line 0.26 µm wide centred on
  the tile's left edge (the edge where the mirrored columns' RBLs face each
  other), 0.395 µm from the RBL met2 (m2.2 0.14), the tile's height (it
  joins the mirrored rows' by abutment and reaches 0.16 µm past the edges,
  as the bit lines do, so that a tile alone encloses its vias). On the top
  edge it is tied to the p-tap band's li (its licon at x = 0) by an mcon, a
  met1 pad and a via; on the bottom edge, between the two columns' RBL
  contact pads, an li piece (0.17 × 0.33, li.6), an mcon, a met1 pad
  (0.14 from the RWL row, m1.2) and a via: the shield is tied at every row
  edge. These bottom pieces are drawn when they keep li.3 / m1.2 from the
  RBL pads and the RWL row (not in the narrow 0.42 µm cells of
  `gc3t_bench.TRADEOFF`, which get the met2 line only). Pitch unchanged
  (1.995 × 3.260 µm); the mirrored neighbour draws the same shapes.
* **Bank** (`umtile/bank/__init__.py`, `_rbl_shields`): on each of the
  seven mirror edges (found from the RBL and WBL pins: a pair of RBLs with
  no WBL between them; the array's shield asserted there) a met2 line
  continues the array's shield down across its ring to 0.14 µm above the
  write-driver row's own met2 at that x, tied to the ring's li (mcon, met1
  pad, via), and a second one runs from the read row's ring li (tied the
  same way) up to 0.14 µm under the write-driver row's lowest met2 at that
  x. Each is asserted clear (m2.2, m1.2) of every met2 / met1 of the three
  blocks and the straps and off every via and via2 not its own.

### 30.4 Sign-off

Commands: `python -m umtile.bank --out build/bank` (two cores);
`pytest tests/test_gc3t_layout.py tests/test_bank_layout.py`.

| check | result |
|---|---|
| bank: Magic drc(full) / KLayout feol, beol, offgrid / kit density | 0 / 0 / 0 (m2 density 0.117, was 0.114) |
| bank: netgen LVS | unique match, pins and properties (the shields are VSS) |
| bank bbox, array with ring | 171.240 × 278.025 µm, 34.400 × 54.460 µm: unchanged |
| gc3t tile alone, cell with ring (MIM, no MIM, narrow, both MIM plates), 16 × 16 arrays (both MIM plates) | DRC 0, LVS match (tests/test_gc3t_layout.py) |
| bank flat extraction | 3713 devices, 16 657 capacitors, 6828 fF (main: 16 673, 6773 fF) |

Coupling on the bank's flat extraction (`python -m umtile.bank.coupling
build/bank/bank16x16.pex.spice`, columns 1 … 14; main's bank beside it):

| per column edge (fF) | main | now |
|---|---|---|
| RBL–RBL across the mirror edges (1,2) … (13,14) | 2.527 | **0.219** |
| RBL–RBL across the WBL edges (0,1) … (14,15) | 0.282 | 0.282 |
| RBL–WBL across an edge (both ways, either edge) | 0.004 / 0.011 | 0.000 / 0.011 |
| WBL–WBL across the WBL edges | 6.590 | 6.590 |
| C(RBL), a line's total | 21.36 | 22.40 (+4.9 %) |
| RBL–VSS | 5.82 | 9.39 |
| RBL–WBL of the same column | 2.522 | 2.522 |

A '1' on both neighbours, falling 1.85 V, now pulls a '0' line by
(0.219 + 0.282) / 22.40 × 1.85 = 41 mV through its bit line (main: 243 mV).

### 30.5 The pattern test on the extracted bank

`python -m umtile.bank.pattern --view extracted --corners tt,ss,ff --rows
0,5,10,15` (`taskset -c 2,3`, 488 s for the three), checker march, 85 °C,
10 ms holds at −0.30 V; '0' margin = V(RBL) − VREF as SAE starts to rise,
from the deck's `m<k>_<c>` measures:

| corner | wrong bits, main (27.3) | **wrong bits now** | '0' margin min, main → now | lowest '1' |
|---|---|---|---|---|
| tt | 20 of 128 | **0 of 128** | −122 → −19.8 mV | 0.830 V |
| ss | 0 of 128 | **0 of 128** | −91 → −6.8 mV | 0.774 V |
| ff | 21 of 128 | **0 of 128** | −128 → −24.0 mV | 0.792 V |

The same command on main's netlist in this session read tt 20 and ff 21
wrong ('0' min −122.2 / −128.0 mV) and stopped at ss on ngspice's "singular
matrix" warning at the operating point (node `xb.ref_div_0/a_n3076_n18196#`,
between two res_xhigh_po segments of the reference divider; ngspice's gmin
stepping then completed, but the harness counts the warning as fatal); the
run with the shields did not meet it. Not diagnosed.

The '0' margins by what is beside the '0' (same runs):

| '0' read | tt | ss | ff |
|---|---|---|---|
| columns 0 and 15 (no facing RBL; a '1' across the WBL edge), 8 reads | +33.3 … +62.0 mV | +37.5 … +77.8 | +33.6 … +51.7 |
| facing a '1' (and a '1' across the WBL edge), 56 reads | −19.8 … +5.0 (mean −12.6) | −6.8 … +28.9 (mean +3.0) | −24.0 … −8.4 (mean −19.7) |
| the same, main (27.3) | −122 … −98 | −91 … −56 | −128 … −113 |

So the facing '1' still pulls the '0' by about 50 mV, not the 18 mV its
0.219 fF explains, and every such '0' is read right only because the
extracted amplifier's systematic offset (−147 mV, §16) favours a '0'.
**The rest is in the read row**: the slices are mirrored in pairs like the
columns, and their amplifier inputs IP (joined to RBL through the isolation
pfet until SAE) face each other across the same edges: IP_c1–IP_c2 1.635 fF
(IP's total 7.15 fF; 0.423 fF across the other edges), on the bank's flat
extraction before and after this change. What-if (scratch, not a design
change): the tt run with those seven IP–IP capacitors deleted from the
netlist reads 0 wrong with the facing-'1' '0's at +22.8 … +49.1 mV (mean
+30.4). That is `umtile/periph/sense_amp.py`'s layout (another helper's, not
edited here): the same shield, or IP kept off the slice's mirror edge,
would leave the '0's about 40 mV above VREF. Until then a '0' between two
'1's sits within 25 mV of VREF, and an amplifier without the −147 mV
offset would read it by its mismatch alone.

Schematic short form (tests/test_pattern.py, unchanged netlist but for the
cell's name): 0 wrong at tt and ff, '0' margin min +38.3 / +46.9 mV (27.3:
+38 / +47).

### 30.6 The cell's own rows

`python -m umtile.cells.gc3t_bench --view extracted` (short form; before:
the same with `--netlist` of `extracted_netlist(DIR, GC3T(rbl_shield=0))`),
85 °C unless said:

| | before | with the shield |
|---|---|---|
| retention with the hold, tt / ss / ff (ms) | 15.62 / 13.99 / 13.58 | 15.63 / 14.00 / 13.59 |
| retention at 0 V, ff (ms) | 0.1042 | 0.1042 |
| write time, worst of 27 / 85 °C, tt / ss / ff (ns) | 0.977 / 1.096 / 0.906 | 0.977 / 1.097 / 0.906 |
| read development dv1, tt 27 / 85 °C (mV) | 345.4 / 585.9 | 316.8 / 538.8 |
| read Monte Carlo ss_mm, 8 points: mean / worst (mV) | 366.0 / 334.5 | 336.6 / 307.6 |

Retention and write time (the cell's spec rows) do not move. The cell
bench's read line is 16 extracted cells alone: each standalone cell's RBL
gains 0.14 fF to VSS (RBL–VSS 0.509 → 0.647 fF), where in the array the
shield mostly replaces the facing RBL (+0.056 fF a cell, 13.74 → 14.63 fF
in 16 rows); dv1 falls 8 % there, less in the array.

### 30.7 Tests

* tests/test_gc3t_layout.py: `test_rbl_shield_from_parameters` (the shield's
  met2, its ties on both edges, the name, no area; a too narrow and a too
  wide shield raise; < 0.1 s) and `test_array_rbl_shield_coupling` (16 × 4
  array, DRC and flat extraction: columns 1–2 coupled by < 1 % of the line;
  planted fault, the same array without the shield: > 10 %; 9.6 s).
* tests/test_bank_layout.py: `test_rbl_shields_between_facing_read_bit_lines`
  (the seven edges, both straps spanning their gaps, each tied on a ring's
  li; 0.2 s on the file's bank).
* tests/test_pattern.py: `test_extracted_read_bit_lines_kept_apart` (bank
  extraction: a '1' on both neighbours pulls a '0' line by < 60 mV through
  the RBL–RBL capacitance; 41 mV now, 243 mV on main; < 0.2 s); the strict
  xfail `test_short_form_extracted_reads_every_bit_right` is a real test
  (tt, rows 0 and 15: 0 of 64 wrong, '0' margin min −18.3 mV);
  `test_extracted_deck_runs_writes_and_holds` also asserts that a '0' beside
  a '1' sits within 60 mV of VREF (−120 mV on main). The file's four decks
  now run two at a time on the two cores (extracted then the fault on one,
  schematic tt then ff on the other; they ran one fixture after another):
  11 passed in **285.5 s** (`taskset -c 2,3 pytest -n 0 tests/test_pattern.py`;
  416 s with the fixtures in series in this session: the extracted deck
  alone takes 212–219 s on one ngspice thread, §29).
* `taskset -c 2,3 pytest -n 2 tests/test_gc3t_layout.py
  tests/test_bank_layout.py`: 30 passed, 180.6 s.

**Left open.** The read row's facing IP nodes (above); the read row's
facing RBL tracks (0.191 fF) and the write-driver row's (0.068 fF) are
small. The write bit lines still face each other across the other edges
(6.59 fF), harmless in a read (both held at 0 V) and in a write (both
driven). `docs/bank_layout.png` was not redrawn (the shields are 0.26 µm
lines).

## 31. `make bank` runs to the table whatever a step gives (issue 12)

**Fault.** The bank recipe ran its lines as plain make lines: the first that
exited non-zero (`python -m umtile.periph.timing --extracted`, whose read
margin at SAE is 38–40 mV against 75, §24) stopped make before the bank's
layout, the pattern tests, the standby bench, the datasheet and the table.
Only the two extracted pattern lines had make's ignore-error prefix (§22),
which also hid their exit code from make's own status. Any failing check
earlier in the recipe (a DRC, a bench, a crash) did the same.

**Mend.** Every line of the recipe runs through `scripts/step FLOW CMD`:
the command's output is shown and kept in `build/flow/bank/NN.log`, its exit
code and time appended to `build/flow/bank/steps.tsv`, and the wrapper exits
0. `make bank` clears `build/results` first (a bench that fails before it
saves leaves no earlier run's figure in the table), runs `umtile.spec check`
(the table; exit 1 when a measured point fails, recorded as a step),
writes docs/datasheet.md with a list of the run's steps and the lines that
say why each failed step failed, and ends with `python -m umtile.flow
summary build/flow/bank`, which prints the steps again and exits 1 when any
step failed. A check that is not a row of the table (the timer's margin at
SAE) thus shows in the datasheet and in the last lines, not nowhere.

**Measured.** A fresh clone of c787409, `time taskset -c 0-5 make bank`
(six of the eight cores): 26 steps in **53.2 min** (real 53 min 26 s),
step 19 (`timing --extracted`) and step 25 (`spec check`: 53 points pass,
24 fail, 11 not measured) failed, every other step exit 0, make exit 2.
The longest steps: the extracted long pattern at tt 904 s, the schematic
long pattern 573 s, the extracted read column 335 s. The committed
docs/datasheet.md was rendered again from that run's results and step log
by the final datasheet code (`python -m umtile.bank.datasheet --flow
build/flow/bank`; only the wording of the steps section changed).

**Tests.** tests/test_bank_flow.py runs the Makefile's own `bank` recipe
(`make bank PY=<stand-in>` with UMTILE_BUILD in a test folder): the stand-in
logs each call and plays a planted fault (the timer's failing margin, a
crash of the first step or of the bank's layout, a failing cell-area row),
while the table, the datasheet and the summary run for real. It asserts that
the calls are exactly the recipe's (`make -n bank`), that make exits
non-zero naming the failed step and its reason after the table, that a
clean run with an earlier run's failing result left in `build/results`
exits 0 with that row `not measured`, and the wrapper's exit codes
(0, 3, 127). 7 passed in 8.7 s (`pytest -q tests/test_bank_flow.py`).

**Noticed.** The long form of the hold loop (§20, power-up from 0 V in
600 µs) replaces the short form's schematic points of hold_level and
pump_ripple, and fails both; the README's block table now says which form
meets them. The rows drc_errors, lvs and post_extraction have no writer
(`not measured` in every run): the bank's own sign-off prints its DRC and LVS
but saves no point for them.

## 32. Retention only of a state that was written (issue 18)

The retention bench timed the first crossing of V_min from t = 0 with
TSTOP preset: a '1' written with the word line at 1.0 V (0.50 V after the
write at ff, 85 C) or 0.7 V (0.28 V) never crossed V_min from above and was
reported as 100 ms, eight times the retention of the cell written at 1.8 V
(12.25 ms). The state is now judged at the start of the hold (20 ns, where
vsn1_hold0 / vsn0_hold0 are measured): not readable there, retention 0; the
crossing is searched after 20 ns; TSTOP stands only for a readable state that
never crossed, flagged t1_lb / t0_lb / tret_lb and saved as `lower_bound`.
Measured (ff, 85 C, VH -0.3 V, TSTOP 100 ms): VWWL 1.8 / 1.0 / 0.7 V give
12.2543 / 0 / 0 ms (vsn1_hold0 1.2204 / 0.4986 / 0.2776 V); the extracted cell
at 1.8 / 1.0 V gives 13.5872 / 0 ms (1.1742 / 0.4583 V). The design figures
do not move (the written states cross after 20 ns). The refresh interval
bench had the same preset: with the word line at 1.0 V it gave 200 / 200 ms
(request / retention), now 0 / 0 and no interval point; at 1.2 V the dummy
(0.678 V) starts below V_trip, the bench said "request at 200 ms" (after the
1.54 ms retention), now the request is at once and the point is refused as
no interval figure.

Commands: the case (tests/fixtures/c-retention-unwritten, run by
tests/test_retention_case.py) is `sim.Job("gc3t/retention.sp", "ff", 85.0,
params={"VH": -0.3, "VWWL": V, "VMIN": 0.6, "V0MAX": 0.35, "TSTOP": "100m"},
includes=[gc3t_bench.schematic_netlist()])` for V = 1.8, 1.0, 0.7; each run
3.4-4.1 s. The refresh timer's short form now runs every point the
refresh_interval row is held at (tt/ss/ff x 27/85 C; 27 C was tt only): at
ss 27 C the written level is 1.04 V and the trip 0.90 V, 0.14 V under it,
above the trip's 3-sigma spread (the Monte Carlo's) and ratio 0.31; the
test's upper guard is now that spread instead of an unexplained 0.15 V.

## 33. The table's three sign-off rows, every path at the edge, and the suite's hold of the table (issues 17, 20, 21)

**Sign-off rows (issue 17).** drc_errors, lvs and post_extraction had no
writer. Now (`umtile/signoff/ledger.py`):

* A sign-off run of a real block is recorded by the runner it goes through
  (`magic_drc`, `klayout_drc`, `lvs` with `record=True`; KLayout only with
  the deck's feol, beol and offgrid). `make bank` records the bank's own
  runs (`umtile.bank.signoff`), `make test` every block's sign-off test (the
  bank, gc3t cell and 16x16 array, 6T cell and array, WWL, RWL and write
  driver columns, row decoder, read row and divider, control timer, and the
  hold blocks through `hold_layout.signoff`). Planted faults are not
  recorded. Each layout is one entry (cell and GDS file) of
  build/results/signoff/layouts.json.
* drc_errors = Magic plus KLayout errors summed over the recorded layouts;
  lvs = the layouts whose LVS is not a unique match with pins and
  properties. A layout lacking one deck or its LVS makes the point
  `partial` (never a pass).
* post_extraction = the binding rows held on the extracted view that fail
  there, from the table's own extracted points
  (`python -m umtile.signoff.ledger`, a step of `make bank` before the
  table, and the end of `make test`); `partial` while one of them has an
  extracted point not measured.
* tests/test_signoff_ledger.py: recorded runs to rows (clean, errors,
  incomplete, replaced), a real Magic DRC and LVS of a primitive recorded
  only with `record=True`, post_extraction from c-spec-edge's points (the 7
  rows failing there), 0 when every extracted point passes, partial when one
  is missing.

**Every path at the edge (issue 21).** The one comparison is
`umtile.spec.judge` (min: value >= limit; max: value <= limit; per-corner
limits read by `limit_at`). tests/test_spec_edge.py holds it on every path
that judges a figure against the table: the handed-over case c-spec-edge
(88 points, 23 FAIL, 65 pass) through `spec.evaluate`, the `spec check`
command line (exit 1, "65 points pass, 23 fail, 7 not measured"), the
datasheet's per-point cells and the suite's hold; and, generated from the
table itself, every point of every binding row and view 0.2 % past its limit
with the rest 0.2 % inside (that point alone fails, in the check, the
datasheet and the hold), and on the limit (passes). With the comparison
loosened by 3 % of the limit (the issue's scratch copy), 20 of the 54 tests
of tests/test_spec_edge.py, test_spec.py, test_signoff_ledger.py and
test_datasheet.py fail (all 54 pass on the mended code). Block code that
needs a limit reads it from the table: the control timer's read need
(`timing.READ_MREQ` = read_margin x sa_offset = 75 mV, now also passed to
its deck, which had its own 0.075 default); the tests of the write driver and
of the extracted offset judge through `spec.judge`; the device rating the
blocks check stress against (tech.V_RATING_1V8) is tested equal to the
device_stress row's limit.

**The suite holds the table (issue 20).** `make test` runs pytest with
`--spec-hold`: the tests write their points into build/test-results (cleared
first), and at the end `umtile.signoff.ledger.post_extraction` and
`umtile.spec.hold` hold every binding point: it passes, or it stands in
spec/open_points.yaml at the figure the suite measured there (a listed point
worse by more than 1 % of its limit fails: ngspice gives the same figure run
to run, and a design change moves it more), or it is listed as not measured
by the suite, with why. The issue's scratch copy (pump reservoir side 37.3
instead of 38.7 µm, `CRES_SIDE` in umtile/periph/pump.py), short form of
section 34 at ss and ff 27 C: ripple 13.16 and 13.22 mV against the listed
12.49 and 12.32 mV; held on the suite's results with those two points
replaced, the hold fails on exactly them ("worse than its listed ... by more
than 1 % of the limit"). A failed
hold fails `make test` and counts as one failed check in the closing line;
the run prints the rows not yet met, each with its best and worst figure.
The suite now measures, beyond what it did: the hold loop's six schematic
points (section 34), standby at tt/ss/ff 85 C on the schematic (saved; section
22.2), the refresh interval at tt/ss/ff x 27/85 C, the extracted read margin at
tt/ss/ff x 27/85 C (4 Monte Carlo points per corner at 85 C), the extracted
WWL driver's stress at 27 and 85 C.

## 34. The hold loop measured over regulation (issue 16) [hold_level, pump_ripple]

**Cause.**

1. **The window was tied to TSTOP, not to regulation.** `benches/pump/loop.sp`
   measured "the second half of TSTOP". The short form (reservoir preset at
   −0.30 V, 60 µs) measured 30–60 µs: regulation, but only 5 oscillator
   periods of it. The long form (from 0 V, `ts = TSTOP*(1+9*long)` = 600 µs)
   measured 300–600 µs, before the loop's first regulation: the start-up
   from 0 V takes 0.55–1.93 ms (table below), so make bank's points were the
   power-up ramp.
2. **The ripple needs far more than 30 µs, and the periodic refresh burst hid
   phases.** The loop is a bang-bang loop whose VNEG carries, besides the pump
   strokes (1.5–2 mV each) and the refresh bursts (≈1.6 mV each, 5.04 fC on
   3 pF), the detector's own kick: when the window opens, X (Q3's source and
   n-well) rises ≈0.4 V and couples through Q3's 8 µm² gate onto VNEG,
   +3.4…3.8 mV for the ≈0.5 µs the window is open (tt 27 °C: −0.3081 →
   −0.3047 V with EN = 0, no burst; ss 27 °C: −0.3019 → −0.2981 V). The worst
   excursion is a refresh burst just before the window (ss 27 °C, 1099.3 µs:
   burst at 1098.9 µs, then the kick: −0.2981 V). How often that
   coincidence occurs depends on the burst's phase against the oscillator; a
   strictly periodic burst (5 µs) near the oscillator period (ss 85 °C:
   5.004 µs) slips 75 ns per 80 µs and sees one phase for milliseconds, and at
   tt 85 °C it locks to a benign phase: over 1000 µs the periodic burst gives
   9.22 mV where the phase-swept burst gives 11.53 mV.
3. The peak-to-peak of this loop never strictly converges (chaotic
   bang-bang decisions against an asynchronous burst: the same deck at tt
   85 °C with reltol 1e-5 / 2 ns steps follows the 5 ns trajectory to
   0.46 mV until a near-tie decision at 59 µs, then diverges; see
   "Numerics"). It creeps as rarer coincidences turn up, so "long enough"
   has to be a stated tolerance per doubling of the window.

**What the bench and the code do now.**

* `benches/pump/loop.sp` (rewritten control block, same circuit):
  * the run goes in stages with ngspice `stop when … / resume`: until the
    detector first asks for the pump (EN high while its window SC is open;
    the latch's power-up glitch before the oscillator runs is ignored), then
    until it first releases EN in a window (**t_reg**, the level reached),
    then TSKIP (20 µs) + the window. Window: TWIN = 600 µs in the short form,
    2 × TWIN = 1200 µs in the long form (its first half, `ripple_half_mv` /
    `vneg_max_half`, is the short form's length: every make bank run checks the
    window). Allowance for t_reg: TUP = 100 µs (short), TUPL = 5 ms (long);
    a loop that has not regulated in it (`regulated = 0`, e.g. VNEG shorted)
    is measured over the last window of the run instead and flagged.
  * the refresh burst keeps its charge (4.2 µA × 1.2 ns) and its mean rate
    (one per TREF) but its phase is swept: 16 bursts per 16 TREF at
    TREF·(k + f_k/16), f_k = 0 2 4 … 14 15 13 … 1 (intervals 0.875–1.125
    TREF, never two bursts closer than 0.875 TREF), a PWL voltage repeated
    (`r=0`) driving a G source (ngspice's current PWL has no `r=`).
  * new measures: `regulated`, `t_reg_us`, `twin_us`, `ripple_half_mv`,
    `vneg_max_half`, `phase_bins_hit` / `phase_bins` (for each burst of the
    window its lead on the next SC rise as a fraction of the local oscillator
    period, into 8 bins: 8 of 8 = the window held every phase of the bursts
    against the oscillator); `save` of the 8 vectors the measures use (12 %
    faster, identical figures).
  * TSTOP is gone (the window is TSKIP + TWIN after t_reg).
* `umtile/periph/hold_loop.py`: `problems(m, doubled)` (why a run is not a
  regulation measurement: not regulated within the allowance; EN duty not in
  (0, 1); phase bins not all hit; for the long form, the second half of the
  window moved the ripple by > RIPPLE_TOL_MV or the hold by > HOLD_TOL_V);
  `run()` keeps its keys and adds `avg`, `startup`, `regulated`, `window`,
  `ripple_half`, `hold_half`, `phase`, `problems`, `seconds`; saved points
  carry `regulated` and `window_us`; start-up time saved as
  `periph/hold_startup` (no spec row, regulated points only); `table()`;
  `convergence()` and `--convergence [FACTOR]`; the CLI exits 1 on a point
  that is not a regulation measurement; `schematic_netlist()` is written
  atomically (a parallel run read it half-written: "unknown subckt" seen once
  in this session).
* `umtile/periph/hold_layout.py`: `run_extracted(..., params=None)` passes
  bench parameters (a smoke test's shorter window; refuses to save such a
  run), each point carries `problems`, saved extracted points carry
  `regulated`/`window_us`, the CLI prints t_reg and the window and any
  problem. The saved extracted points use the bench's own window, as the
  schematic does. Layout untouched.
* `tests/test_pump.py`: the short form at all six points, **saved**
  (`hold_loop.run(save=True)`), judged through `spec.evaluate` (every
  point of both rows measured with this run's value and `spec.judge`'s
  status; no pass asserted); validity asserted at every point (regulated, EN
  duty in (0, 1), 8 of 8 phase bins, deepest > −0.33 V, window average within
  15 mV of `level_detector.TRIP`); planted faults: VNEG to ground (not
  regulated, hold_level FAIL) and a 15 µs window (flagged "window too
  short").
* `tests/test_hold_loop_layout.py`: the extracted smoke run passes
  `params={"TUP": "20u", "TSKIP": "0u", "TWIN": "40u"}` (60 µs, as before;
  not saved) and checks the window is the one asked for.
* No design change: `pump.py`, `level_detector.py`, `osc.py` and the layout
  are as they were.

* (issue 20, issue 19) `hold_loop.table_points` writes the saved points for
  both views: a run with problems (not a measurement of regulation) gives no
  ripple figure (value null, the reasons in `not_measured`) and no passing
  hold level (a level it fails stays a failure); each loop-current point
  carries the same run's hold level, pump duty, ripple, load and problems, and
  the standby row refuses a loop point with problems.

**Window length: the criterion and the evidence.**

Criterion (`hold_loop.RIPPLE_TOL_MV`, `HOLD_TOL_V`): doubling the window
moves the ripple by ≤ 1.0 mV and the hold level by ≤ 1.0 mV. Why 1.0 mV:
10 % of the ripple limit and 1/15 of the hold level's 15 mV margin; below
every single term of the ripple (one burst ≈1.6 mV, one stroke 1.5–2 mV, the
kick 3.4–3.8 mV), so a window that misses a whole mechanism shows. 0.5 mV
was tried first: no window affordable in CI meets it (600 → 1200 µs moves ss
27 °C by +0.98 mV; 300 → 600 µs moves tt 85 °C by +0.92 mV).

`build/venv/bin/python -m umtile.periph.hold_loop --convergence`
(short form, phase-swept bursts, window 600 µs against 1200 µs, same start;
8 min 7 s wall; the CLI printed the 0.5 / 0.75 mV tolerances it had then):

| corner | T (°C) | ripple 600 µs | 1200 µs | Δ (mV) | hold 600 µs (V) | 1200 µs | Δ (mV) | deck s (600/1200) |
|---|---|---|---|---|---|---|---|---|
| ff | 27 | 12.32 | 12.37 | +0.05 | −0.2993 | −0.2993 | +0.00 | 163/307 |
| ff | 85 | 10.26 | 10.73 | +0.48 | −0.3006 | −0.3005 | +0.10 | 160/314 |
| ss | 27 | 12.49 | 13.47 | +0.98 | −0.2991 | −0.2981 | +0.98 | 151/297 |
| ss | 85 | 9.24 | 9.43 | +0.18 | −0.2994 | −0.2994 | +0.00 | 151/309 |
| tt | 27 | 12.85 | 12.90 | +0.05 | −0.2990 | −0.2990 | +0.00 | 152/299 |
| tt | 85 | 11.52 | 11.82 | +0.30 | −0.2995 | −0.2992 | +0.30 | 158/309 |

All six within 1.0 mV (ss 27 °C at +0.98 mV: the margin is thin there, and
its verdict, FAIL, is the same either way). The pass/fail verdict of every
point is the same at 600 and 1200 µs.

Shorter windows (the same phase-swept deck, one 1200 µs run per point from
the −0.30 V preset, window from t_reg + 20 µs; ripple in mV; the ff runs'
t_reg is taken at the latch's glitch here, so their windows start ≈20 µs
after the preset):

| point | 60 | 120 | 180 | 240 | 300 | 360 | 420 | 480 | 600 | 800 | 1000 µs |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff 27 | 10.68 | 10.68 | 11.13 | 11.85 | 12.33 | 12.33 | 12.33 | 12.33 | 12.33 | 12.38 | 12.38 |
| ff 85 | 9.66 | 9.68 | 9.68 | 9.68 | 9.68 | 9.68 | 9.68 | 9.68 | 10.25 | 10.35 | 10.35 |
| ss 27 | 11.12 | 11.12 | 11.97 | 11.97 | 12.42 | 12.42 | 12.42 | 12.50 | 12.50 | 12.50 | 12.50 |
| ss 85 | 9.12 | 9.12 | 9.12 | 9.12 | 9.14 | 9.22 | 9.22 | 9.24 | 9.25 | 9.32 | 9.34 |
| tt 27 | 12.03 | 12.15 | 12.15 | 12.15 | 12.18 | 12.18 | 12.57 | 12.57 | 12.86 | 12.86 | 12.91 |
| tt 85 | 9.51 | 9.51 | 9.85 | 9.85 | 10.61 | 11.30 | 11.30 | 11.30 | 11.53 | 11.53 | 11.53 |

A 300 µs window would read ff 85 °C at 9.68 mV (pass) where 600 µs and more
read 10.25–10.73 mV (FAIL): the verdict flips; hence 600 µs.

With the old strictly periodic burst (same analysis, `pulse(… 5u)`):
tt 85 °C 9.22 mV and ss 85 °C 9.23 mV at 1000 µs (the phase-swept burst:
11.53 and 9.34), ss 85 °C jumping 7.59 → 9.17 mV between 300 and 360 µs when
the slipping burst first met the window.

The two tables above came from scratch copies of the committed deck with a
`wrdata` of VNEG (one 1200 µs run a point, the window's ripple read off at
each length), not committed; the committed check of the window is the
doubling test (`--convergence`) and, in every `make bank` run, the long
form's first half against its whole.

**Numerics.**

`tran 5n` (5 ns maximum step), reltol 1e-4, gear, as before. At tt 85 °C,
100 µs from the preset: reltol 1e-5 with 2 ns steps and the 5 ns deck agree
on every EN decision up to 59.2 µs (VNEG within 0.46 mV), then one near-tie
decision differs; ripple over 50–100 µs 9.51 mV both. trtol 1 alone: the same
as 5 ns. A 50 ns or 20 ns maximum step diverges from the first decision
(14.4 µs) and reads 0.3–1.6 mV more ripple over 1200 µs: not used.

**Start-up time** (long form, from 0 V; no spec row).

The long form's stages with a short window (`loop_job(c, t, "long",
TWIN="20u")`, a scratch run), t_reg:

| point | tt 27 | ss 27 | ff 27 | tt 85 | ss 85 | ff 85 |
|---|---|---|---|---|---|---|
| t_reg (µs) | 1010 | 1929 | 716 | 709 | 1133 | 553 |

TUPL = 5 ms leaves 2.6× over the slowest (ss 27 °C).

**Measured.** Short form (tests/test_pump.py, saved; 600 µs window):

| point | hold max (V) | avg (V) | ripple (mV) | pump_ripple |
|---|---|---|---|---|
| tt 27 °C | −0.2990 | −0.3054 | 12.85 | FAIL |
| ss 27 °C | −0.2991 | −0.3053 | 12.49 | FAIL |
| ff 27 °C | −0.2993 | −0.3057 | 12.32 | FAIL |
| tt 85 °C | −0.2995 | −0.3056 | 11.52 | FAIL |
| ss 85 °C | −0.2994 | −0.3045 | 9.24 | pass |
| ff 85 °C | −0.3006 | −0.3058 | 10.26 | FAIL |

Long form (from 0 V, 1200 µs window; `python -m umtile.periph.hold_loop --form long`):

| point | start-up (µs) | hold max (V) | avg (V) | ripple (mV) |
|---|---|---|---|---|
| tt 27 °C | 1010 | −0.2991 | −0.3057 | 12.73 |
| ss 27 °C | 1929 | −0.2984 | −0.3051 | 13.20 |
| ff 27 °C | 716 | −0.2995 | −0.3059 | 12.07 |
| tt 85 °C | 709 | −0.2992 | −0.3057 | 11.83 |
| ss 85 °C | 1133 | −0.3001 | −0.3056 | 9.19 |
| ff 85 °C | 553 | −0.2996 | −0.3057 | 11.76 |

hold_level passes at all six points in both forms; pump_ripple fails
everywhere but ss 85 °C. At ff 85 °C five runs from different starts gave
10.26 to 11.76 mV: that figure is known to about ±0.75 mV, and no verdict
changes. The README's earlier "ripple 7.6–9.6 mV, pump_ripple met on the
schematic short form" was a 30 µs window right after the preset, one of the
quietest; the limit is not changed.

**Cost.** Each short-form point takes 131–143 s of one core (the old 60 µs
form: about 10 s); tests/test_pump.py runs the six points, its two planted
faults (VNEG tied to ground: not regulated, hold_level FAIL; a 15 µs window:
flagged too short) and the table check. The extracted loop takes
100 + 20 + 600 µs of extracted simulation a point (about 15 min), so the
suite runs it only as a 60 µs smoke run, not saved, and lists its points as
not measured (spec/open_points.yaml); `make bank` runs tt 27 and ff 85 °C.

**Left.** The detector's kick (Q3's gate, 8 µm², sees X swing about 0.4 V
each window) is 3.4–3.8 mV of the 12–13 mV at 27 °C: keeping X from
collapsing between windows (switching RDX's foot with the window) or a
compensating charge would cut the largest term; not tried here (it moves the
trip, its Monte Carlo and the layouts' sign-off).

**CI time after issues 15-21** (`CI=true taskset -c 0,1 bash .ci/run` on a
fresh clone, i.e. pytest on two workers). The suite grew from 266 to 334
tests and from about 24 to 34 minutes: the loop's six 600 µs points
(tests/test_pump.py, 904 s of test time) are most of it, then the extracted
read margin at six points, the pattern case's three runs and the standby row
at three corners. Measured: 34 min 24 s (332 tests, the other six cores
running other jobs), 41 min 6 s and 61 min 50 s (334 tests, the other six
cores running `make bank`'s long benches); the last two took 76 and 112 min
of CPU for the same work as the first's 64: the two cores were slowed by the
load on the others, not given more to do. On a two-core machine with nothing
else running the suite takes about 35 minutes.
