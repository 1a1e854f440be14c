# layout/rules.py: three cases the kit's own deck passes

The kit's KLayout deck (`run_drc.py --table=metaln`, `--table=latchup`, flat mode, and deep mode for the first) was run on three of the drawn cases in `tests/cases/rules/`, each turned into a GDS the way `tests/test_rules.py` does. It did not report the rule on which `layout/rules.py` fails each one:

- `m2_both_wide`: two 0.5 um Metal2 lines 0.22 um apart over 2 um. No M2.e in flat or deep mode. The deck checks the layer against its own wide part (`sep`, shielded by default). In klayout.db the same separation check on this case finds the space with shielding off and nothing with it on: the edge of the layer that lies on each wide edge seems to shield it, so a space between two wide lines is not seen. Mn.b (0.21 um) does not catch 0.21 to 0.24 um either.
- `m2_jog`: a wide line and a neighbour at 0.20 um over 0.6 um, then at 0.22 um over 0.6 um. Only M2.a and M2.b, on the jog and on the 0.20 um part, and no M2.e: the deck takes the parallel run of each pair of edges alone.
- `lub_long_strip`: a 30 um N+ strip with its only tie 1 um past one end. No LU.b: the deck flags only N+ shapes that no grown tie touches, and this one touches at one end.

Cause: the deck's readings of the rules, not the layouts. Fix: `layout/rules.py` checks the layer against itself and keeps the space over the part of a facing edge that lies on a wide line, joins adjacent pieces of space into one run, and takes LU.b as the largest distance from any point of N+ active. The three cases stay in the tests with those answers (0.22 um, 0.22 um and 31.00 um, all failing).
