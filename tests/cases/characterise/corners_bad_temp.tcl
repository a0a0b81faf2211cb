# Test input: a corner whose temperature is not a number.
set corners {
    tt      {process tt temp warm res nom  cap nom}
}
