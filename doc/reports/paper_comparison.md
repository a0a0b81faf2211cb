# The 180 nm inductor of the paper through the Duiren equations

The Duiren core is the grounded inductor of the paper "MOSFET Based Parallel Inductance Simulator". Its section "Results and discussion" reports a 180 nm version of the same two-transistor core with a MOS-cap, and a band-pass filter built on it. This report sets those figures beside what the Duiren small-signal equations (the expressions that the sizing engine solves and predicts with) give for the same numbers. The paper's figures come from another process and another bias, so they give context only and are never used as pass marks.

## Figures of the paper

The section "Results and discussion" gives these figures, all from post-layout simulation in a 0.18 um process.

| Quantity | Value |
| --- | --- |
| (W/L) of M1, M2 | 50/0.72 um, 6/0.18 um |
| (W/L) of the MOS-cap M3 | 80/1 um |
| (W/L) of MB1, MB2 | 15/0.72 um, 30/0.72 um |
| Supplies and bias | VDD = 0.55 V, VSS = -0.9 V, VB1 = -0.36 V, VB2 = -0.14 V |
| Power | 134 uW |
| Layout | 18.6 um x 31.4 um, 584 um2 |
| MOS-cap C1 | 0.336 pF |
| L at 10 MHz | 37.4 uH |
| Series loss | 33 Ohm |
| Band-pass elements | CF = 10 pF, RF = 2 kOhm |
| Band-pass centre frequency | 25 MHz |
| THD | under 5 % up to 60 mV peak at 25 MHz |

The curves of L against frequency, of L against VB1, of the corners and of the band-pass gain are figures of the paper, and the text gives none of their values.

## Figures that are missing

The equations need these, and the paper does not give them:
- gm1 and gm2 apart. Only their product follows from L and C1.
- The bias currents of M1 and M2. The power gives only their sum with the supply span.
- gds1 and gds2 apart from the 33 Ohm, and the conductances of MB1 and MB2.
- gmb2. Equation (3) of the paper leaves the body effect of M2 out.
- The capacitance from `x` to `ind` (Cgs2 and Cgd1) and the capacitance at `ind`.
- A value of Q at any frequency. Only the formula Q = gm1/(w*C1) is given.
- The load on the filter output, and the peak gain and Q of the band-pass.
- How L and the 33 Ohm were read from the simulation (Im(Z)/w at 10 MHz, or a fit of the series model).

## The paper's numbers in the equations

The missing figures are filled in as follows:
- C1 is taken as c_x = 0.336 pF, and c_xi, c_ind and C_load are zero.
- The 37.4 uH is taken as the ideal inductance C1/(gm1*gm2), so gm1*gm2 = 8.98e-9 S2.
- The 33 Ohm is taken as the series loss (gds1 + g_x)/(gm1*gm2), so gds1 = 0.296 uS (rds1 = 3.37 MOhm) with g_x at zero.
- gmb2, gds2 and g_ind are zero.
- Because the split between gm1 and gm2 is unknown, three splits are evaluated, with gm1/gm2 of 0.4 (the Duiren ratio), 1 and 2.5.

| gm1/gm2 | gm1 (uS) | gm2 (uS) | gm1*rds1 | Ideal Q at 10 MHz | L at 10 MHz (uH) | Q at 10 MHz | f0, CF = 10 pF (MHz) | Gain at f0 | abs(H) at 25 MHz |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.4 | 59.9 | 149.9 | 202 | 2.84 | 32.98 | 2.73 | 8.23 | 0.759 | 0.324 |
| 1 | 94.8 | 94.8 | 320 | 4.49 | 35.42 | 4.22 | 8.23 | 0.828 | 0.329 |
| 2.5 | 149.9 | 59.9 | 506 | 7.10 | 36.53 | 6.45 | 8.23 | 0.879 | 0.331 |

L and Q at 10 MHz are Im(Z)/w and Im(Z)/Re(Z), as the bench measures them. They fall below the ideal figures because the parallel conductance gm2 compresses the L seen at the terminal, and the compression is largest where gm2 is largest. If the paper's 37.4 uH is such a reading, the ideal inductance is 2 to 13 % higher than assumed here.

The centre frequency f0 is the frequency at which H is real, w0^2 = gm1*gm2/(C1*CF) - (gds1/C1)^2. It does not depend on the split, and the equations give 8.23 MHz with the paper's CF of 10 pF, against the 25 MHz that the paper reports. The two figures do not fit together with the reported L. A centre of 25 MHz with CF = 10 pF needs an L of 4.05 uH. With CF = 1 pF the same equations put the centre at 26.0 MHz, near the reported value.

The 33 Ohm asks for gm1*rds1 of 200 to 500, which is high for a 0.72 um channel. This suggests that the 37.4 uH and the 33 Ohm were not both read as the ideal terms of the series model, but the paper does not say how they were read.

## Runs

gm1, gm2 and gm1*rds1 follow from the assumptions above by arithmetic. The other figures in the table were printed by `tests/derivation/evaluate.tcl`, which evaluates `sizing/equations.tcl`, at the commit that adds this report. The parameters of the even split are these:

    P="gm1=9.478373921328138e-05 gds1=2.9647e-07 gm2=9.478373921328138e-05 gmb2=0 gds2=0 g_x=0 g_ind=0 c_x=3.36e-13 c_xi=0 c_ind=0"
    tclsh tests/derivation/evaluate.tcl ideal_q $P frequency=1e7
    tclsh tests/derivation/evaluate.tcl inductor_figures $P frequency=1e7
    tclsh tests/derivation/evaluate.tcl bandpass $P rf=2000 cf=1e-11 c_load=0 frequency=8.2286e6
    tclsh tests/derivation/evaluate.tcl bandpass $P rf=2000 cf=1e-11 c_load=0 frequency=2.5e7

The other splits set gm1 and gm2 to 5.9946500212277074e-05 and 1.4986625053069267e-04, in one order and then the other. f0 comes from the formula above, and at 8.2286 MHz the band-pass figure is real within 3e-5 of its magnitude for every split. The 26.0 MHz comes from the same formula with CF = 1 pF, and evaluate.tcl gives a real H there too (frequency=2.6023e7, cf=1e-12). The gain at f0 is the real part of H at 8.2286 MHz.
