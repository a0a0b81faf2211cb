# Test design with a device that lacks its drain

set design {
    cell duiren_inductor
    devices {
        MB1 {block bias model pfet_g5v0d10v5 g pbias s vdd b vdd w 16 l 8 nf 5}
    }
}
