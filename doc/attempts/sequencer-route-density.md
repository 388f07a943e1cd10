# Sequencer density rules: attempts

The row sequencer_route counts the detailed router's violations, the antenna violations and every error of the platform's KLayout deck (sg13g2_minimal.lydrc) on the final GDS of flow/run.sh. At commit 1bd4eb8 it was missed with 13 errors, every one a global density rule. Each run below is `signoff sim signoff/hamlet_fold.toml flow --out build/signoff/NAME` with NUM_CORES=3, unless it says otherwise. Routing and antenna violations were 0 in every run, and setup and hold slack stayed at 0.0836 ns (slow) and 0.1212 ns (fast), because no attempt changed the placement or routing.

| Attempt | What was changed | KLayout DRC errors by rule | Run and commit |
|---|---|---|---|
| 0 | none (stock flow, USE_FILL = 1) | 13: AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, 1 each | flow1, 1bd4eb8 |
| 1 | flow/density_fill.py adds Activ, GatPoly and Metal1 to Metal5 filler to 6_final.gds after `make finish`, then `make drc` | 13, the same rules; `make drc` remade 6_final.gds from the DEF and dropped the filler | dens1, 6990f81 |
| 2 | `make gds` ahead of the fill, and `make drc -o 6_final.gds` so that make keeps the filled GDS | 0 | dens2, the change of 7b377d2 before it was committed |
| 3 | none, a clean rerun of attempt 2 | 0 | dens3, 7b377d2 |

The filled GDS of the by-hand run in build/flowdev was first checked with the minimal deck (0 errors) and with the kit's full deck sg13g2_maximal.lydrc (0 errors, against 13 on the same GDS unfilled). The filled GDS of dens3 also gives 0 errors with the full deck, its filler rules (AFil, GFil, M1Fil to M5Fil, TM1Fil, TM2Fil) included.

In dens3 the filler brings the densities over the die to these values:

| Layer | Before | After |
|---|---|---|
| Activ | 8.9% | 38.7% |
| GatPoly | 8.3% | 23.4% |
| Metal1 | 7.6% | 37.7% |
| Metal2 | 13.2% | 42.1% |
| Metal3 | 13.6% | 44.8% |
| Metal4 | 16.2% | 45.7% |
| Metal5 | 17.3% | 43.9% |

The first version of the script measured existing shapes with Region.insert on a recursive shape iterator, which gave 1541 um2 of Metal1 where the deck's merged layer has 914 um2. Its own density figures were too high (42.9% for Metal1 where the deck's layers give 37.7%), so a pass could stop before a layer reached the deck's minimum. db.Region on the iterator agrees with the deck, and that is what the committed script uses. The before and after figures above were measured that way on 6_final_unfilled.gds and 6_final.gds of dens3.

A die closer to the cells, with a power grid of its own, was not tried, because the filled ring of the present floorplan met every rule with the placement, routing and timing left as they were.

With PYTHON_EXE unset, flow/run.sh stops after `make gds` with "PYTHON_EXE: parameter not set" and exit code 2, so the bench prints no figure (run by hand at commit a1fa2d1). flow/density_fill.py exits with code 1 on a missing input GDS (run by hand), and flow/run.sh then stops with 'density fill failed'. That path through flow/run.sh was not run.
