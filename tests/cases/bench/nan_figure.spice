* Test input for tests/bench.test: a deck that runs and prints a figure
* that is not a number. run_bench.tcl must fail on it.
R1 a 0 1k
I1 0 a 1m
.op
.control
run
echo good_v = 1.0
echo bad_v = nan
.endc
.end
