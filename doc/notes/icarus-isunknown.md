# Icarus: $isunknown on a concatenation

The logic's testbenches first checked `$isunknown({code, ready, ...})`. Icarus Verilog 13
did not flag an X inside that concatenation, so an unknown output bit could have passed the
check. The testbenches now gather the outputs into one vector variable first and call
`$isunknown` on that variable, which Icarus evaluates bit by bit (tests/rtl/tb_kt_digital.sv,
tb_kt_ready.sv, tb_kt_reset.sv).
