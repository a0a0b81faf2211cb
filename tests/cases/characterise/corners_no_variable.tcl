# Test input: valid Tcl that sets no variable 'corners' (a misspelt name).
set corner {
    tt      {process tt temp 27  res nom  cap nom}
}
