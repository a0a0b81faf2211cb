* Test input for tests/bench.test: a garbled deck.
R1 a 0 {{{
X9 a b c nothing_here params: =
.ac dec 50 10k
.control
run
print v(a)
.endc
.end
