# Points of spec/bank16x16.yaml that the test suite (make test, as CI runs it)
# does not find met: the binding rows not yet met, and the points the suite
# does not measure.  No limit is here: the limits are the table's.
#
# `make test` holds the table on its own results (umtile.spec.hold): every
# binding point passes, or stands here.  A listed point with a figure (what
# the suite measured when the row was found not met) fails the suite when it
# is worse than that figure by more than 1 % of the limit (ngspice gives the
# same figure run to run; a change of the design moves it more), or when it
# is not measured.  A listed point with figure null is not measured by the
# suite (its 'why' says why; make bank measures it); measured, it must be
# given its figure.  A point that passes is printed as "met now" and is to be
# taken off the list.  Each entry says why the row is not met (the issue or
# hand-analysis section).  `python -m umtile.spec open --results
# build/test-results` prints a suite run's failing points in this form.
open:
  - row: read_margin
    view: extracted
    why: "the extracted read slice has a systematic input offset of about -146 mV (X/Y and OUTP/OUTN wiring not mirror-symmetric in the one-pitch slice); the '0' line falls below the reference (hand_analysis.md section 16; the mirrored slice of section 21 is not on main). Suite: tests/test_sense_amp_layout.py, 4 Monte Carlo points per corner"
    points:
      - {corner: tt, temp: 27, figure: -1.01245}
      - {corner: tt, temp: 85, figure: -0.678263}
      - {corner: ss, temp: 27, figure: -1.77049}
      - {corner: ss, temp: 85, figure: -1.35855}
      - {corner: ff, temp: 27, figure: -0.382163}
      - {corner: ff, temp: 85, figure: -0.149895}
  - row: pump_ripple
    view: schematic
    why: "measured over 600 us of regulation with the refresh bursts' phase swept (issue 16, hand_analysis.md section 34): the detector's window kicks VNEG by 3.4-3.8 mV through Q3's gate on top of the pump strokes and the bursts; ss 85 C (9.24 mV) meets it. Suite: tests/test_pump.py"
    points:
      - {corner: tt, temp: 27, figure: 12.8546}
      - {corner: tt, temp: 85, figure: 11.5226}
      - {corner: ss, temp: 27, figure: 12.4885}
      - {corner: ff, temp: 27, figure: 12.3248}
      - {corner: ff, temp: 85, figure: 10.2562}
  - row: pump_ripple
    view: extracted
    why: "not measured by the suite: the extracted loop's window (100 + 20 + 600 us of the extracted pump, detector and oscillator) takes about 15 min a deck; make bank measures tt 27 and ff 85 C (python -m umtile.periph.hold_layout --extracted), where the extracted loop never enables its pump (README, pump row): its ripple is then not a figure"
    points:
      - {corner: tt, temp: 27, figure: null}
      - {corner: tt, temp: 85, figure: null}
      - {corner: ss, temp: 27, figure: null}
      - {corner: ss, temp: 85, figure: null}
      - {corner: ff, temp: 27, figure: null}
      - {corner: ff, temp: 85, figure: null}
  - row: hold_level
    view: extracted
    why: "not measured by the suite, as pump_ripple extracted; make bank measures tt 27 and ff 85 C, where the extracted loop never enables its pump and VNEG drifts from the -0.30 V preset to -0.068 / -0.015 V over its 720 us run (fails)"
    points:
      - {corner: tt, temp: 27, figure: null}
      - {corner: tt, temp: 85, figure: null}
      - {corner: ss, temp: 27, figure: null}
      - {corner: ss, temp: 85, figure: null}
      - {corner: ff, temp: 27, figure: null}
      - {corner: ff, temp: 85, figure: null}
  - row: standby_current
    view: extracted
    why: "not measured by the suite (the extracted loop is not run there, above); make bank's standby step finds it not measured: the extracted loop does not hold the hold level (hand_analysis.md section 22.2)"
    points:
      - {corner: tt, temp: 85, figure: null}
      - {corner: ss, temp: 85, figure: null}
      - {corner: ff, temp: 85, figure: null}
  - row: cell_area_gc3t
    view: schematic
    why: "the drawn cell's pitch with its MIM and ring share (hand_analysis.md sections 9, 10)"
    points:
      - {corner: tt, temp: 27, figure: 6.5037}
  - row: cell_area_ratio
    view: schematic
    why: "follows cell_area_gc3t against the logic-rule 6T cell (sections 9, 10)"
    points:
      - {corner: tt, temp: 27, figure: 1.0291}
  - row: bank_area
    view: schematic
    why: "the whole bank as placed, 6.3 x the limit; the hold-loop block is 43 % of it (sections 17, 19, 21, 23, 28)"
    points:
      - {corner: tt, temp: 27, figure: 47609}
  - row: post_extraction
    view: extracted
    why: "read_margin fails on the extracted view (above); partial in the suite while the extracted loop's points are not measured there"
    points:
      - {corner: tt, temp: 27, figure: 1}
