Design review findings
======================

This table holds the findings of the first design review of Duiren and the cases of the second review, with the fix that the design took and the test or run that covers each. Where that test is not built yet, the row says so, and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With core and mirror lengths of 1 um, flicker noise of M1 held the dynamic range at 47 to 50 dB.
     - high
     - The sizing engine picks the core and mirror lengths from a 54 dB budget. It estimates the output noise of the band-pass from the characterisation's noise tables for every device of the core and the mirrors, with the pole of each mirror gate line, and the dynamic range as 20*log10(0.14*Vov1/vn_out) at all eleven corners and codes 0, 4 and 7. No pair of lengths reaches 54 dB at every code. With the coded bias and its filtered gate lines the chosen pair (core 8 um, mirror 8 um) gives 49.5 dB at ff_cold and code 0 and 53.2 to 54.6 dB at code 4 in the sizing report of the committed target (``make size`` of 25 December 2026). The trial over the coded bias measured 50.4 dB at ff_cold and code 0 on the schematic (``doc/reports/trial_tuning_code.md``).
     - spec:dynamic_range at all eleven corners, from the bench bandpass_dr on the extracted band-pass cell (worst 51.97 dB as signed off, 50.80 dB with the xhigh_po bars' noise that ngspice leaves out, 50.53 dB when the bars also follow the kit's temperature coefficients that ngspice drops). The engine's noise estimate is compared with an ngspice noise run of the band-pass trial around the hand-sized cell in the sizing tests sizing-5.2 and sizing-5.3 (within 5 %). The characterisation's noise tables (``make characterise``) give the input-referred density at 10 kHz, 100 kHz and 1 MHz against ID/W and L at every corner, for the engine to choose L from. At tt and L = 4 um near M1's bias (VGS 1.1 V, 1.19 uA/um) the committed tt noise table reads 102.4, 45.7 and 31.7 nV/sqrt(Hz), so flicker noise still leads at 100 kHz. The test char-7.1 compares one noise row with a common-source stage with a noiseless load, within 2 %.
   * - R2
     - gm1/gm2 is Q^2*w^2*L*C1, about 0.4, and a Q equation that uses gm2 in place of gm1 goes unseen if prediction takes a separate path.
     - high
     - The equations of the sizing engine serve both the solver and the prediction, and the sizing report prints gm1, gm2 and their ratio, 0.424 at tt for the committed target in the ``make size`` run of 25 December 2026.
     - The faults q_uses_gm2_derivation (the sympy derivation tests, run by ``make derivation``, with gm1 and gm2 unequal in both orders) and q_uses_gm2_prediction (spec:q_prediction, 141.1 to 148.5 % at the three bound corners) of the sign-off run of the clean-clone CI of 25 December 2026 (commit af7f89f). Both are caught.
   * - R3
     - A quarter-width M1 with the replica at full width moves f0 only to 0.80 of its value, so the centre-frequency row can miss it.
     - high
     - The fault entry m1_quarter_width fails spec:q_prediction, and a second entry against spec:centre_frequency is to stay as a listed miss if it passes.
     - Fault m1_quarter_width, caught by spec:q_prediction in the sign-off run of the clean-clone CI of 25 December 2026, commit af7f89f (106.2 to 179.8 % at the three bound corners). The entry m1_quarter_width_centre_frequency against spec:centre_frequency is built and, as expected, does not catch the fault: under it f0 at tt and code 4 is 4.28 MHz on the extracted band-pass cell, inside the row's 4 to 6 MHz. It stays in as a listed miss in ``signoff/pending``.
   * - R4
     - M2's source-to-body voltage reaches 1.2 V and M1 sits at VDS of 2.4 V, outside the planned table ranges, and a MOS-cap reads 20 to 28 % above Cgg of a saturated device.
     - medium
     - The characterisation is to sweep VSB to 1.5 V, VDS of 1.0, 1.65 and 2.5 V, L to 8 um, and a separate MOS-cap C-V curve.
     - The characterisation sweeps VSB from 0 to 1.5 V, VDS of 0.25, 0.5, 0.75, 1.0, 1.65, 2.5 and 3.3 V and L from 0.5 to 8 um, and writes a separate MOS-cap C-V table. Its tests (char-3.x) check every grid point of every table at all eleven corners. In the committed tt tables the saturated nfet at L = 8 um (VDS 1.65 V, VSB 0) reads 20.6 to 22.4 % below the MOS-cap at the same gate voltage over 0.8 to 2.5 V, for all three MOS-cap sizes, both with the overlap included. The sizing engine reads C1 from the MOS-cap table. spec:inductance_prediction and spec:q_prediction judge the prediction at tt, ss_hot and ff_cold against 25 %. In the inductor_ac runs of ``signoff sim`` on the extracted cell of 25 December 2026 (sizing guide, section Prediction against the extracted cell) the L error there was 1.6 to 3.0 % and the Q error 4.0 to 5.2 %.
   * - R5
     - A fully-on nfet_g5v0d10v5 with its drain at its source gives NaN or negative thermal noise, so .noise reads low.
     - medium
     - The code switches are pfet_g5v0d10v5 devices of 4/0.5 um at the sources of the PMOS diode units, so no nfet_g5v0d10v5 sits fully on with its drain at its source. The NMOS with drain at source are the MOS-caps C1 and CP, which carry no channel current. Every noise term was finite and not negative in every noise run of the trial over the coded bias (codes 0, 4 and 7 at five corners, and the six other corners at the same codes without THD), whose runner fails on a NaN or negative term.
     - The trial runner's rule above, in every run of the trial, and the bench bandpass_dr, which fails on any integrated noise term that is NaN, negative or no number. Its tests bandpass_dr-3.1 and bandpass_dr-3.2 plant a resistor of negative noise power and a fully-on nfet_g5v0d10v5 with its drain at its source in a stand-in, and both runs fail. Every term was finite and not negative in the bandpass_dr runs on the extracted cell at tt, ss_cold, ff_cold, ss_hot and ff_hot (commit 704f8fd).
   * - R6
     - At gm/ID of 7 (Vov1 0.23 V) THD at 60 mV was 1.5 %, above the 1 % stretch row.
     - medium
     - M1 runs at Vov1 = 0.33 V and gm/ID = 5.6 at tt in the hand sizing (its trial deck, in the hand sizing note). The sizing engine holds Vov1 at 0.3 V or more at tt and code 4, and gives 0.301 V and gm/ID = 6.08 for the committed target in the ``make size`` run of 25 December 2026. At code 0 Vov1 falls to 0.14 V at ss_cold in the trial over the coded bias, where THD at 60 mV is 2.42 %, so the 1 % stretch row is out of reach at code 0 with this map (worst 2.61 % at ff_cold, code 0).
     - spec:thd and the stretch row thd_low, read from the bench bandpass_thd on the extracted band-pass cell at codes 0, 4 and 7 at every corner. In the sign-off run that preceded the clean-clone CI of the commit that closes the THD bench, THD was at most 2.73 % (ff_cold, code 0), so the row is met and thd_low (1 %) is missed at every corner at code 0.
   * - R7
     - The 5 V NMOS has its highest threshold at fs, so fs_cold is the worst corner for the headroom of MB1.
     - medium
     - The PMOS mirror units are 16/8 um. The sizing engine accepts a pair of lengths only when MB1 and MB2 keep the target's least headroom (0.1 V by default) at every corner and every code 0 to 7 by its table estimate, which for the committed target is least at fs_hot and code 7 (0.15 V over VDS,sat in the ``make size`` run of 25 December 2026).
     - The operating-point report over all eleven corners (``make op-report``), at code 4 only: its least headroom of MB1 is 0.461 V over VDS,sat at fs_cold. The trial over the coded bias gives MB1's headroom at code 7 from the schematic's operating point at all eleven corners (``doc/reports/trial_tuning_code.md``, least 0.149 V at fs_hot, against 0.15 V from the engine). The operating-point report does not yet cover codes 0 and 7.
   * - R8
     - If THD at 60 mV already exceeds 5 %, the bisection for the 5 % level settles near 60 mV with no warning.
     - medium
     - The THD search is to fail when THD at its lower bound exceeds 5 %. The trial over the tuning code showed a second way for the search to settle wrongly. At code 0 THD crosses 5 % near 64 mV and falls again above it, so bisection between 60 mV and 1 V ends at 1 V. The search is to take the first crossing from below.
     - The bench bandpass_dr scans from 60 mV up to the first point over 5 % and bisects below it, and prints a failing upper bound, or fails, where THD at 60 mV is over 5 %. The tests bandpass_dr-1.5 (a stand-in whose THD crosses 5 % near 76 mV, falls under it near 163 mV and stays under it to 1 V), bandpass_dr-2.1 and bandpass_dr-2.2 (4.9 % and 5.1 % at 60 mV) and bandpass_dr-2.3 check this.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - #
     - Case
     - Result
     - Handling
   * - 1
     - The THD and dynamic-range rows name no tuning code. At code 0 every bias current falls to a fifth, so the overdrives and the dynamic range fall, while the row passes at code 4.
     - Holds, in a stronger form. In a trial of the band-pass around the hand-sized inductor with ideal RF and CF (the trial over the tuning code in ``doc/reports/``, runs A and B), THD at 60 mV at code 0 is 4.68 % at tt and 5.29 % at ss_cold, and the dynamic range at code 0 and tt is 45.2 dB against 50.4 dB at code 4. At code 4 and ss_cold it is 49.6 dB, with the bias mirror leading the noise.
     - The benches bandpass_thd and bandpass_dr run at codes 0, 4 and 7 at every corner and report the worst figure to the rows thd and dynamic_range, with a5 at the first 5 % crossing. On the extracted cell the worst figures are 2.73 % and 51.97 dB as signed off, and 50.80 dB with the noise of the xhigh_po bars counted (``doc/reports/trial_tuning_code.md``, section The trial against the benches on the extracted cell).

Review of the first build
-------------------------

The findings below are those of the design review of the first plan, section Review of the first build, which covers the landed inductor cell and the sizing engine. B3, B4 and B5 are handled by the tuning code and its quiet bias. B1 and B2 are handled by the band-pass cell and its bandpass_ac bench. B6 is handled by the sizing repairs. The trial named below is the trial over the coded bias, ``doc/reports/trial_tuning_code.md``, on the schematic of the committed cell with ideal RF and CF, run on 25 December 2026.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - #
     - Finding
     - Handling
     - Covered by
   * - B1
     - The sized filter barely selects (Q of 0.28 to 0.44 with RF 20 kOhm and CF 2.587 pF).
     - Studied, and a filter Q of 1 is out of reach with the binding rows held (sizing guide, section Selectivity). The filter Q is 1/(w0*L*(G + gm2 + gmb2 + loss)), so it needs a small gm2, and the engine's study of 240 variants of the target found none at a Q of 1 or more whose dynamic-range estimate holds 50 dB. The one candidate above the committed Q that was built (filter Q 0.67 by the estimate) measured 5.3 to 7.6 % THD at code 0 in its trial and was withdrawn. The committed target keeps a filter Q of 0.41 and a peak gain of 0.222 by the estimate, and the sizing report prints the filter Q and peak gain at every corner and code.
     - The q, bw_mhz and gain_db figures of the bandpass_ac bench on the extracted band-pass cell at every corner of sign-off, and at codes 0 and 7, and the selectivity study (``sizing/selectivity.tcl``).
   * - B2
     - The input's DC level sets the inductor's bias, so an offset of 50 mV moves f0 by -35 % and +18 % at code 0.
     - The input must sit at V(vcm), as the README's pin table of duiren_bandpass states, and every bench drives it from a copy of the cell's own V(vcm). With the coded bias, 50 mV of offset moves f0 at code 0 by -11 % and +8 % at tt on the schematic (-15 % and +10 % at ff_cold), in the runs of bandpass_ac made when the bench was built. A coupling capacitor with a bias resistor was not taken, because its corner with RF must sit well under the lowest f0 (about 2.5 MHz at code 0 and 125 C), which for a corner of 160 kHz takes about 50 pF of MIM (some 25000 um2 at 2 fF/um2), as much as the whole cell.
     - The figures f0_code0_offset_p50_mhz, f0_code0_offset_m50_mhz and the same at code 4 of bandpass_ac, at every corner of sign-off.
   * - B3
     - The code range does not reach 5 MHz at 125 C.
     - The code map was re-centred: the bias current at code 0 is 0.43 of code 4 and at code 7 1.86 of it (2.4 and 1.6 times apart per bit group), in place of (code+1)/5. At code 7 the trial gives f0 of 5.62 MHz at ff_hot and 5.63 MHz at ss_hot, and the engine 5.31 to 5.37 MHz at the five 125 C corners.
     - The inductor_code bench and its row spec:tuning_ratio (the largest over the smallest L across the codes, at 1 MHz, 3 at least) on the extracted cell at every corner of sign-off: 3.49 (ff_hot) to 4.45 (ss_cold) in the sign-off run of the clean-clone CI of 25 December 2026 (commit c952635). The f0 figures of the trial at codes 0 and 7, and f0_code7_mhz of bandpass_ac on the extracted band-pass cell, 5.06 (ss_hot) to 5.53 MHz (ff_hot) at the five 125 C corners in the ``signoff sim`` runs of 25 December 2026 (README, section Pins of duiren_bandpass).
   * - B4
     - THD at 60 mV fails at code 0 (5.19 % at ss_cold, 5.25 % at ff_cold).
     - The narrower code range keeps Vov1 at code 0 at 0.14 V or more, and the core moved to L 8 um with four M1 fingers. In the trial THD at 60 mV is at most 2.61 % (ff_cold, code 0), 2.39 points inside the 5 % row, and 0.45 to 1.09 % at codes 4 and 7. Two other maps were tried and are recorded in the same report (the first build's map with filtered gate lines, 2.91 %, and code2 acting on I2 alone, 6.61 %, both at ff_cold and code 0).
     - The trial, the engine's THD estimate at every code and corner in the sizing report, and the bench bandpass_thd on the extracted cell at codes 0, 4 and 7 at every corner of sign-off (worst 2.73 % at ff_cold, code 0).
   * - B5
     - The bias mirror sets most of the output noise.
     - The mirror ratios from the reference to the core were cut (MD:MN 1:1, stage A 3:3, MDB:MNB 1:3), and the gate lines pbias_f and nbias_f of the output legs are filtered by 2.58 MOhm xhigh_po bars and 17/20 um MOS-caps. The engine counts every device of the chain, the bars and their filtered paths. In the noise run of the sizing tests (tt, code 4, hand design, run of 25 December 2026) MD and MN give 9.1 and 9.3 uV of 86.0 uV, 2.3 % of the noise power, against 54 % from MD and MN at review. The largest terms are now M1 (42.1 uV), RP (40.0 uV), MB2 (36.0 uV) and M2 (35.6 uV).
     - Tests sizing-5.2 to sizing-5.4 (total within 5 %, each share within 20 %, the bars' value within 1 % of the kit's model) in every ``make test``, the trial's dynamic range, at least 50.42 dB (ff_cold, code 0), and the bench bandpass_dr on the extracted cell, at least 51.97 dB as signed off and 50.80 dB (sf_cold, code 0) when ``xschem/tb/bar_noise.tcl`` reruns it with the bars' noise.
   * - B6
     - The sizing tool fails away from its own target. A Q out of reach was sized with exit 0, the MIM branch of C1 stopped after the engine, out-of-reach messages blamed the tables, no documented command took a user's target to layout, an inductor alone needed made-up filter keys, an MB1 headroom of 0.046 V read from the wrong VDS was accepted, and a length off the table grid was accepted.
     - The engine holds L, Q and f0 to the target's tolerances (defaults 5, 10 and 2 %) and the current sources to a least headroom (default 0.1 V), and refuses a target with the figure, its target, the best value and the physical cause. A MIM C1 is split into fingers within the generator's limits, with the kit's figures at each corner, and is emitted and laid out. The tables run from VDS 0.25 to 3.3 V and every device is read at its own VDS. An inductor target gives no filter keys. Lengths off the grid are refused, and only the engine's own refusals are caught. ``make TARGET=...`` builds a user's target into its own folder through LVS and ``signoff sim``, and ``make wiring`` extracts the wiring capacitance for the next sizing.
     - The targets tests with the cases in ``tests/cases/sizing/``, the MIM and kit tests, and the user route test, which takes the 7 MHz band-pass with a MIM C1 through DRC, LVS, extraction, inductor_ac at tt, ss_hot and ff_cold and the wiring extraction, in every run of ``make test``. In its run of 25 December 2026 the L and Q errors at 1 MHz were 2.2 and 4.5 % at tt, 1.4 and 3.5 % at ss_hot and 3.4 and 5.8 % at ff_cold.
   * - B7
     - The README and datasheet gave vdd as 3.3 V without saying that codes 6 and 7 fail as it falls.
     - Both say the figures hold on 3.3 V only.
     - Report Crossings of the transistor and passive corners.
