# Verilog-A model against the extracted cells

`make model-compare` was run once at commit 17db067, held to two cores by `taskset -c 2,3 make model-compare`, on 25 December 2026 at 16:07 UTC. It ran this command, which exited 0 after 9 s, and the judge then passed:

    signoff sim signoff/model.toml model_inductor model_bandpass --corner tt,ss_hot,ff_cold -j 2 --out build/model

The model ran on the rows of code 4 that `make size` wrote for each corner into `build/sizing/lossy_inductor.tsv`, and the cells are the extracted `duiren_inductor` and `duiren_bandpass` at code 4. L and Q are taken at 1 MHz and f0 is the peak of the band-pass. The errors are (model - cell) / cell.

| Corner | L model (uH) | L cell (uH) | L error (%) | Q model | Q cell | Q error (%) | f0 model (MHz) | f0 cell (MHz) | f0 error (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 300.03 | 319.54 | -6.11 | 2.3626 | 2.2941 | 2.98 | 4.9947 | 4.7923 | 4.22 |
| ss_hot | 461.07 | 477.06 | -3.35 | 1.8689 | 1.8599 | 0.48 | 3.7328 | 3.6439 | 2.44 |
| ff_cold | 201.63 | 221.72 | -9.06 | 2.8535 | 2.7030 | 5.56 | 6.4729 | 6.1064 | 6.00 |

Every error lies inside the tolerance of the README (15 % in L, 10 % in Q, 10 % in f0). The worst of each figure is at ff_cold. The cell's f0 at tt, 4.79 MHz, is the figure of bandpass_ac in the README.

## Causes of the errors

The model's L and Q at 1 MHz equal the sizing engine's prediction within 0.1 %, so the L error is the engine's own. Its L lies below the extracted cell's, and furthest below at the cold corners. The model's f0 is high by about half the L error, as f0 = 1/(2*pi*sqrt(L*C)) leads you to expect, and by 0.8 to 1.5 points more, which was not traced.

Two causes were modelled before this run. The feedback of the filtered mirror gate lines is folded into the conductances and capacitances of x and `ind`. Before that, Q was 9.2 %, 4.8 % and 14.4 % high at tt, ss_hot and ff_cold, and f0 was 0.4 to 0.6 points nearer. A lag of gm1 (tau_gm1) is in the model, but it is written as 0, because the kit's quasi-static device models give M1 no lag beyond the capacitances that the model holds. No lag was fitted to the cell.

## Other runs

These runs informed the tolerance and are not judged. They were made on the working tree before the commits, with the same model, parameter writer and benches, apart from comments and the reader checks of `model_compare.tcl`.

The same two benches at all eleven corners (`signoff sim signoff/model.toml model_inductor model_bandpass --corner` with every corner, `-j 2 --out build/model_all`, 16 s) gave errors within 10.1 % in L (sf_cold), 6.0 % in Q (sf_cold) and 6.6 % in f0 (sf_cold). The hot corners lay within 4.0 %, 0.8 % and 2.8 %.

At codes 0 and 7, through a configuration beside `signoff/model.toml` that was not committed and that passed `--code 0` or `--code 7` to `model_compare.tcl`, at tt, ss_hot and ff_cold:

| Code | Corner | L error (%) | Q error (%) | f0 error (%) |
| --- | --- | --- | --- | --- |
| 0 | tt | -9.58 | 4.42 | 7.78 |
| 0 | ss_hot | -5.96 | 1.13 | 4.81 |
| 0 | ff_cold | -13.35 | 7.17 | 10.44 |
| 7 | tt | -3.11 | 2.01 | 2.12 |
| 7 | ss_hot | -0.82 | -0.30 | 0.78 |
| 7 | ff_cold | -5.62 | 4.83 | 3.48 |

At code 0 and ff_cold the f0 error is past the 10 % tolerance, so the tolerance is stated for code 4 only. The same bench at code 0 on the schematic, with `--schematic`, gave -13.8 % in L at ff_cold, so the engine's L at code 0 misses the schematic too, and not only the layout.

## What was not run or covered

- `make test` was not run as a whole. `tclsh tests/all.tcl` ran on cores 2 and 3 (706 passed, and the four CACE tests that were skipped for a missing venv passed in a second run after `make cace-venv`), and `make model-compare` ran once as above. The derivation tests, the guard-ring rule, `signoff run` and `.ci/run` were not run.
- The judge holds code 4 at tt, ss_hot and ff_cold. The other corners and codes were run once as above and are not held by any test.
- The model is compared in AC only. No transient was run, and the model says nothing about distortion, noise or the DC level of `ind`.
- The part of the f0 error that the L error does not explain (0.8 to 1.5 points) was not traced.
