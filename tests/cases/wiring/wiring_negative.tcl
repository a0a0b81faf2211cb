# Wiring case: a negative capacitance
set wiring_ff {x 70 ind -33 xi 5}
