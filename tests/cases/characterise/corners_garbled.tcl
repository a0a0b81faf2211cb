# Test input: a corner list that is not valid Tcl (an unclosed brace).
set corners {
    tt      {process tt temp 27  res nom  cap nom}
    tt_cold {process tt temp -40 res nom  cap nom
}
