# Test input: a corner without its temperature.
set corners {
    tt      {process tt res nom  cap nom}
}
