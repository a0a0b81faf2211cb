# Test input: the hand design with the committed target's band-pass cell around it.
set design {
    cell duiren_inductor
    code 4
    iref_ua 2.0
    blocks {
        core {ports {vdd vss ind x vcm}}
        bias {ports {vdd vss iref x ind vcm code0 code1 code2}}
    }
    devices {
        M1   {block core model nfet_g5v0d10v5 d x        g ind      s vss      b vss w 3.5  l 4   nf 2}
        M2   {block core model nfet_g5v0d10v5 d vdd      g x        s ind      b vss w 3.5  l 4   nf 6}
        MR   {block core model nfet_g5v0d10v5 d vcm      g vcm      s vss      b vss w 3.5  l 4   nf 2}
        C1   {block core model nfet_g5v0d10v5 d vss      g x        s vss      b vss w 22.5 l 20  nf 2}
        MD   {block bias model nfet_g5v0d10v5 d iref     g iref     s vss      b vss w 4    l 8   nf 1}
        MN   {block bias model nfet_g5v0d10v5 d abias    g iref     s vss      b vss w 4    l 8   nf 1}
        MAF  {block bias model pfet_g5v0d10v5 d abias    g abias    s sa_fixed b vdd w 4    l 8   nf 3}
        SAF  {block bias model pfet_g5v0d10v5 d sa_fixed g vss      s vdd      b vdd w 4    l 0.5 nf 3}
        MAC2 {block bias model pfet_g5v0d10v5 d abias    g abias    s sa_code2 b vdd w 4    l 8   nf 4}
        SAC2 {block bias model pfet_g5v0d10v5 d sa_code2 g code2    s vdd      b vdd w 4    l 0.5 nf 4}
        MPF  {block bias model pfet_g5v0d10v5 d pbias    g pbias    s sp_fixed b vdd w 4    l 8   nf 7}
        SPF  {block bias model pfet_g5v0d10v5 d sp_fixed g vss      s vdd      b vdd w 4    l 0.5 nf 7}
        MPC0 {block bias model pfet_g5v0d10v5 d pbias    g pbias    s sp_code0 b vdd w 4    l 8   nf 2}
        SPC0 {block bias model pfet_g5v0d10v5 d sp_code0 g code0    s vdd      b vdd w 4    l 0.5 nf 2}
        MPC1 {block bias model pfet_g5v0d10v5 d pbias    g pbias    s sp_code1 b vdd w 4    l 8   nf 4}
        SPC1 {block bias model pfet_g5v0d10v5 d sp_code1 g code1    s vdd      b vdd w 4    l 0.5 nf 4}
        MAO  {block bias model pfet_g5v0d10v5 d nmid     g abias    s vdd      b vdd w 4    l 8   nf 3}
        MDB  {block bias model nfet_g5v0d10v5 d nmid     g nmid     s vss      b vss w 4    l 8   nf 1}
        MNB  {block bias model nfet_g5v0d10v5 d pbias    g nmid     s vss      b vss w 4    l 8   nf 3}
        RP   {block bias model res_xhigh_po_0p35 d pbias g pbias    s pbias_f  b vss w 0.35 l 350 nf 10}
        CP   {block bias model nfet_g5v0d10v5 d vss      g pbias_f  s vss      b vss w 17   l 20  nf 1}
        MB1  {block bias model pfet_g5v0d10v5 d x        g pbias_f  s vdd      b vdd w 16   l 8   nf 5}
        MBR  {block bias model pfet_g5v0d10v5 d vcm      g pbias_f  s vdd      b vdd w 16   l 8   nf 5}
        MQ   {block bias model pfet_g5v0d10v5 d nbias    g pbias_f  s vdd      b vdd w 16   l 8   nf 1}
        MD2  {block bias model nfet_g5v0d10v5 d nbias    g nbias    s vss      b vss w 4    l 8   nf 1}
        RN   {block bias model res_xhigh_po_0p35 d nbias g nbias    s nbias_f  b vss w 0.35 l 350 nf 10}
        CN   {block bias model pfet_g5v0d10v5 d vdd      g nbias_f  s vdd      b vdd w 17   l 20  nf 1}
        MB2  {block bias model nfet_g5v0d10v5 d ind      g nbias_f  s vss      b vss w 4    l 8   nf 11}
    }
}

set bandpass {
    cell duiren_bandpass
    ports {in out vcm iref code0 code1 code2 vdd vss}
    inductor {cell duiren_inductor pins {vdd vdd vss vss ind out vcm vcm iref iref code0 code0 code1 code1 code2 code2}}
    devices {
        RF   {model res_xhigh_po_0p35 d in g in s out b vss w 0.35 l 2.74 nf 1}
        CF   {model cap_mim_m3_1 d vss g out s vss b vss w 15.92 l 30.0 nf 2}
    }
}
