# Logic missing from the whole-circuit runs in a folder with a capital letter

A clean-clone run of `.ci/run` in a folder whose path held a capital letter started every
whole-circuit bench without its logic. ngspice printed "Unable to open input file" for
the compiled logic under the lower-cased path, d_cosim reported 0 inputs and 0 outputs
against 20, and some of the runs then hung in a futex wait with no CPU time.

Cause: ngspice lowers the case of the d_cosim card's sim_args, and the card that `make
rtl` wrote named the logic by its absolute path.

Fix: the card names the lower-case relative path build/rtl/kt_cosim.vvp, which d_cosim
resolves from the run's own folder, and benches/whole.py copies the compiled logic there
before each run, failing at once when `make rtl` has not built it. A 3 us run of the
whole circuit in a folder named CapTest then ran with the logic in place (the reset
request went high on schedule).
