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
open: []
