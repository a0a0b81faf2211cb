# Test design without devices

set design {
    cell duiren_inductor
    code 4
}
