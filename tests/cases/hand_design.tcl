# Duiren inductor hand sizing

# Describe the cell at tuning code 4
# Widths w are per finger and lengths l are in um; nf is the finger count.
# Unit mirror legs carry iref (2 uA) each: MB1 and MBR five units, MB2 ten.
set design {
    cell duiren_inductor
    code 4
    iref_ua 2.0
    blocks {
        core {ports {vdd vss ind x vcm}}
        bias {ports {vdd vss iref x ind vcm}}
    }
    devices {
        M1  {block core model nfet_g5v0d10v5 d x     g ind   s vss b vss w 3.5  l 4  nf 2}
        M2  {block core model nfet_g5v0d10v5 d vdd   g x     s ind b vss w 3.5  l 4  nf 6}
        MR  {block core model nfet_g5v0d10v5 d vcm   g vcm   s vss b vss w 3.5  l 4  nf 2}
        C1  {block core model nfet_g5v0d10v5 d vss   g x     s vss b vss w 22.5 l 20 nf 2}
        MD  {block bias model nfet_g5v0d10v5 d iref  g iref  s vss b vss w 4    l 8  nf 1}
        MN  {block bias model nfet_g5v0d10v5 d pbias g iref  s vss b vss w 4    l 8  nf 1}
        MB2 {block bias model nfet_g5v0d10v5 d ind   g iref  s vss b vss w 4    l 8  nf 10}
        MP  {block bias model pfet_g5v0d10v5 d pbias g pbias s vdd b vdd w 16   l 8  nf 1}
        MB1 {block bias model pfet_g5v0d10v5 d x     g pbias s vdd b vdd w 16   l 8  nf 5}
        MBR {block bias model pfet_g5v0d10v5 d vcm   g pbias s vdd b vdd w 16   l 8  nf 5}
    }
}
