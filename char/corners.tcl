# Characterisation corners

# List the sign-off corners
# Each gives the section of sky130.lib.spice, the temperature in C and the
# resistor and capacitor corner. The tests hold the names, processes and
# temperatures equal to the limits file.
set corners {
    tt      {process tt temp 27  res nom  cap nom}
    tt_cold {process tt temp -40 res nom  cap nom}
    tt_hot  {process tt temp 125 res nom  cap nom}
    ss_cold {process ss temp -40 res high cap high}
    ss_hot  {process ss temp 125 res high cap high}
    ff_cold {process ff temp -40 res low  cap low}
    ff_hot  {process ff temp 125 res low  cap low}
    sf_cold {process sf temp -40 res nom  cap nom}
    sf_hot  {process sf temp 125 res nom  cap nom}
    fs_cold {process fs temp -40 res nom  cap nom}
    fs_hot  {process fs temp 125 res nom  cap nom}
}
