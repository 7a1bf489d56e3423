Tiny design for tests/test_faults.tcl: root/ is a stand-in design (one "schematic" holding a gain figure and two
check scripts), cases/ holds fault files for it, one per behaviour of verify/faults.tcl (caught, missed, wrong
finding, crash, edit that does not apply, a check whose bench is missing (run on a copy of the real design: an ERROR,
nothing is pending), a check that fails on the clean design).
