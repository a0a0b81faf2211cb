# Test input: a corner list with a name and no corner after it.
set corners {
    tt      {process tt temp 27  res nom  cap nom}
    tt_cold
}
