# kt_phases: internal nets shorted to ports

ngspice folds names to lower case, so internal nets named p1, sb, rsth and preh were the
same nets as the ports P1, SB, RSTH and PREH. The first transient of kt_phases showed the
switch drivers fighting the gates that generate their inputs. The same fault hid in the
level shifter output run, which was the port RUN.

Fix: internal nets carry names that no port has in any case (ph1, ph2, ph1d, ph2d, selb,
seld, rst_h, pre_h, run_h). A subcircuit's internal names are now checked against its
port names by reading each file before a new block is simulated.
