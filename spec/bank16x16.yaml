# The single source of limits for the 16x16 3-T gain-cell eDRAM bank.
#
# Each row: the brief's wording (brief), unit, limit and direction
# (min: measured >= limit; max: measured <= limit; report: printed, no limit),
# the corners and temperatures where it is held, whether Monte Carlo applies,
# the hand-analysis value (docs/hand_analysis.md, same row id), and 'revised'.
# A limit is set from hand analysis. It may be revised once, at milestone 1
# (issue 2), with the reason written beside it; after that it is fixed.
# Corners are model-library sections named by what docs/device_report.md
# measured: ff = fast n / fast p (the leakiest), ss = slow n / slow p,
# sf = fast n / slow p, fs = slow n / fast p.
# 'result' names build/results/<result>.json, written by the bench that
# measures the row; 'views' says whether the row is held on the schematic,
# on the Magic-extracted netlist, or both.
table: bank16x16
milestone_fixed_after: 2
rows:
  - id: retention_hold
    brief: "retention at 85 °C with the negative hold"
    figure: hold time after a '1' is written with the write bit line then held low (and a '0' with it high), write word line at the hold level, until the read no longer resolves with the read-margin row's margin
    unit: ms
    direction: min
    limit: 10
    corners: [tt, ss, ff]
    temps: [85]
    views: [schematic, extracted]
    montecarlo: false
    hand: 10.6
    hand_note: "mostly junction-limited; ff is the leakiest corner (hand_analysis.md section 3)"
    revised: null
    result: gc3t/retention_hold

  - id: retention_zero
    brief: "retention at 85 °C without the negative hold"
    figure: as retention_hold with the write word line held at 0 V
    unit: ms
    direction: report
    corners: [tt, ss, ff]
    temps: [85]
    views: [schematic, extracted]
    montecarlo: false
    hand: 0.071
    revised:
      from: "min 0.1 ms"
      to: "reported, no limit"
      milestone: 1
      reason: "Revised at milestone 1 (issue 2), once. The 0.1 ms floor assumed the bank should survive losing its hold level. With the write device chosen for the 1 ns write time (nfet_01v8_lvt, hand_analysis.md sections 3 and 5) the cell is designed to depend on the hold: retention at 0 V is the comparison baseline of the brief's table, not an operating mode. A lost hold level is caught by retention_hold and hold_level, which keep their limits."
    result: gc3t/retention_zero

  - id: retention_ratio
    brief: "retention at 85 °C with and without the negative hold (ratio)"
    figure: retention_hold / retention_zero at the leakiest corner
    unit: "x"
    direction: min
    limit: 30
    limit_reason: "held at ff, the leakiest corner, where the target is read; at ss the hand value is 11x because there the channel current without the hold is small and junction leakage, which the hold cannot touch, dominates (hand_analysis.md section 3)"
    corners: [ff]
    temps: [85]
    views: [schematic]
    montecarlo: false
    hand: 148
    revised: null
    result: gc3t/retention_ratio

  - id: read_margin
    brief: "read margin"
    figure: smaller of |V(RBL,'1') - Vref| and |V(RBL,'0') - Vref| at the sense instant after the worst retention, over the sense amplifier's 3-sigma offset
    unit: "x 3-sigma offset"
    direction: min
    limit: 3
    corners: [tt, ss, ff]
    temps: [27, 85]
    views: [schematic, extracted]
    montecarlo: {n: 50, section: "_mm", seed: 1}
    hand: 10.9
    revised: null
    result: bank/read_margin

  - id: sa_offset
    brief: "read margin (sense amplifier 3-sigma offset it is measured against)"
    figure: 3-sigma input offset of the sense amplifier, fixed-seed Monte Carlo
    unit: mV
    direction: max
    limit: 25
    limit_reason: "Pelgrom estimate 18.3 mV for the chosen input pair with 35 % allowance for the latch's own mismatch"
    corners: [tt, ss, ff]
    temps: [85]
    views: [schematic]
    montecarlo: {n: 50, section: "_mm", seed: 1}
    hand: 18.3
    revised: null
    result: bank/sa_offset

  - id: write_time
    brief: "write time"
    figure: write word line at 50 % to the storage node within 10 % of its final level, worst of '1' and '0'
    unit: ns
    direction: max
    limit: {tt: 1.0, ff: 1.0, ss: 2.0}
    corners: [tt, ss, ff]
    temps: [27, 85]
    views: [schematic, extracted]
    montecarlo: false
    hand: 0.46
    hand_note: "square-law lower bound; the bench gives about twice this (hand_analysis.md section 5)"
    revised: null
    result: gc3t/write_time

  - id: standby_current
    brief: "standby leakage"
    figure: whole-bank supply current in hold, pump, detector and oscillator included, averaged over the detector's sampling period
    unit: nA
    direction: max
    limit: 500
    corners: [tt, ss, ff]
    temps: [85]
    views: [schematic, extracted]
    montecarlo: false
    hand: 60
    revised: null
    result: bank/standby_current

  - id: pump_ripple
    brief: "pump ripple"
    figure: peak-to-peak ripple of the hold level, regulated loop, 16 held word lines and a refresh burst
    unit: mV
    direction: max
    limit: 10
    corners: [tt, ss, ff]
    temps: [27, 85]
    views: [schematic, extracted]
    montecarlo: false
    hand: 8.3
    revised: null
    result: periph/pump_ripple

  - id: hold_level
    brief: "retention ... unselected write word lines held below ground (hold level)"
    figure: regulated hold level of the negative pump
    unit: V
    direction: max
    limit: -0.285
    limit_reason: "the detector must trip within 15 mV of the -0.30 V design level; at -0.285 V the write device's channel at ff (0.5 x 0.41 pA) lowers the hand retention by 10 %, inside the 22 % margin the schematic bench shows over 10 ms at ff"
    corners: [tt, ss, ff]
    temps: [27, 85]
    views: [schematic, extracted]
    montecarlo: false
    hand: -0.30
    revised: null
    result: periph/hold_level

  - id: cell_area_gc3t
    brief: "cell and bank area: 3-T gain cell"
    figure: area of the 3-T cell's tiling pitch (x pitch times y pitch)
    unit: um2
    direction: max
    limit: 3.96
    limit_reason: "0.55 of the hand estimate of the logic-rule 6T cell (7.2 um2)"
    corners: [tt]
    temps: [27]
    views: [schematic]
    montecarlo: false
    hand: 3.6
    revised: null
    result: cells/cell_area_gc3t

  - id: cell_area_6t
    brief: "cell and bank area against our own logic-rule 6T cell"
    figure: area of the logic-rule 6T cell's tiling pitch, drawn from the same primitives
    unit: um2
    direction: report
    corners: [tt]
    temps: [27]
    views: [schematic]
    montecarlo: false
    hand: 7.2
    revised: null
    result: cells/cell_area_6t

  - id: cell_area_ratio
    brief: "cell and bank area: 3-T cell against the logic-rule 6T cell"
    figure: 3-T cell area / 6T cell area
    unit: "x"
    direction: max
    limit: 0.55
    corners: [tt]
    temps: [27]
    views: [schematic]
    montecarlo: false
    hand: 0.50
    revised: null
    result: cells/cell_area_ratio

  - id: bank_area
    brief: "cell and bank area: the 16x16 bank"
    figure: bounding-box area of the whole bank layout (array, drivers, periphery, pump, detector, rings)
    unit: um2
    direction: max
    limit: 7500
    corners: [tt]
    temps: [27]
    views: [schematic]
    montecarlo: false
    hand: 4300
    revised: null
    result: bank/bank_area

  - id: refresh_interval
    brief: "refresh timing"
    figure: refresh interval the replica-cell timer requests (its dummy cell reaching the trip level) over the retention of an array cell held beside it, same corner and temperature
    unit: "x"
    direction: max
    limit: 0.8
    limit_reason: "20 % kept for what the models do not hold: cell-to-cell spread of junction leakage (no mismatch on junction leakage in sky130's models), the sampling period and the refresh burst itself; the trip-level mismatch is held by a Monte Carlo point at mean - 3 sigma"
    corners: [tt, ss, ff]
    temps: [27, 85]
    views: [schematic]
    montecarlo: false
    hand: 0.5
    hand_note: "(V1 - V_trip) / (V1 - V_MIN) = (1.2 - 0.9) / (1.2 - 0.6) for a linear, junction-limited droop (umtile/periph/refresh_timer.py)"
    revised: null
    result: refresh/interval_ratio

  - id: device_stress
    brief: "device stress kept within the 1.8 V devices' rating"
    figure: largest voltage across any two terminals of any 1.8 V device, in any state and during transitions
    unit: V
    direction: max
    limit: 1.98
    limit_reason: "1.8 V devices at 1.8 V + 10 % (umtile/tech V_RATING_1V8)"
    corners: [tt, ss, ff]
    temps: [27, 85]
    views: [schematic, extracted]
    montecarlo: false
    hand: 1.90
    revised: null
    result: bank/device_stress

  - id: drc_errors
    brief: "DRC: 0 errors in Magic drc(full) and in sky130A_mr.drc"
    figure: sum of Magic drc(full) and KLayout sky130A_mr.drc (feol, beol, offgrid) errors over every signed-off layout
    unit: errors
    direction: max
    limit: 0
    corners: [tt]
    temps: [27]
    views: [schematic]
    montecarlo: false
    hand: 0
    revised: null
    result: signoff/drc_errors

  - id: lvs
    brief: "LVS: netgen match uniquely, no property errors, pins matched"
    figure: number of signed-off layouts that do not match uniquely with pins and properties
    unit: cells
    direction: max
    limit: 0
    corners: [tt]
    temps: [27]
    views: [schematic]
    montecarlo: false
    hand: 0
    revised: null
    result: signoff/lvs_failures

  - id: post_extraction
    brief: "the block's spec rows met again on the Magic-extracted netlist"
    figure: number of rows held on the extracted view that fail there
    unit: rows
    direction: max
    limit: 0
    corners: [tt]
    temps: [27]
    views: [extracted]
    montecarlo: false
    hand: 0
    revised: null
    result: signoff/post_extraction_failures
