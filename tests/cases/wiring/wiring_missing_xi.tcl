# Wiring case: a file without the x-ind coupling
set wiring_ff {x 70 ind 33}
