# Whole-circuit operating point

The first conversion deck failed before its first time step. With EN low the sensing pair
and the core carry no current, the HBT models' temperature nodes went to NaN, gmin and
source stepping failed and the transient operating point gave up.

Fix: the whole-circuit benches start from zero with `uic` and ramp AVDD and DVDD over
100 ns, which is also how the part powers up. kt_bias alone still converges at its
operating point, so the bias bench keeps its plain start.
