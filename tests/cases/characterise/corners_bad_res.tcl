# Test input: a corner whose resistor corner is not nom, high or low.
set corners {
    tt      {process tt temp 27  res typical cap nom}
}
