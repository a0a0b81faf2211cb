# Test input: the band-pass entry of the committed target's sized design.
set bandpass {
    cell duiren_bandpass
    ports {in out vcm iref code0 code1 code2 vdd vss}
    inductor {cell duiren_inductor pins {vdd vdd vss vss ind out vcm vcm iref iref code0 code0 code1 code1 code2 code2}}
    devices {
        RF   {model res_xhigh_po_0p35 d in g in s out b vss w 0.35 l 2.74 nf 1}
        CF   {model cap_mim_m3_1 d vss g out s vss b vss w 15.92 l 30.0 nf 2}
    }
}
