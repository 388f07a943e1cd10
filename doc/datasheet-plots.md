# Datasheet plots

The datasheet's plots are small PNG files in doc/, drawn by gnuplot from tables in doc/data/. Run `make plots` to draw them again from the committed tables. It installs the distribution's gnuplot-nox with apt-get when gnuplot is missing, and it fails when a table is missing or a picture exceeds 60 kB.

Each table is written by its own make target from sign-off runs, and its first line names that target and the commit that the runs started on. Run the target, then `make plots`, and commit the table with the picture.

| Plot | Table | Target | Runs |
|---|---|---|---|
| doc/band.png, conversion gain over f_LO | doc/data/band.csv | `make band-corners` | conversion at tt, slow and fast, f_LO 0.6 to 0.8 GHz in 0.05 GHz steps, each at its corner's own temperature |
| doc/match.png, S11 | doc/data/match.csv | `make match-data` | match at tt, slow and fast |
| doc/ripple.png, supply-ripple rejection | doc/data/ripple.csv | `make ripple-data` | ripple at tt, slow and fast |
| doc/wakeup.png, differential output after pd falls | doc/data/wakeup.csv | `make wakeup-data` | wakeup at tt, the whole-macro run (f_LO 0.7 GHz) |
| doc/hf_core_layout.png | | `make layout-png` | the drawn core |

The band runs pass `--at temp` with the corner's own temperature, because the conversion_gain row would otherwise add runs at -40 and 85 C. They run two at a time on one core each, and their logs stay in build/band. A run that fails stays in the table with status failed and the first error line of its log as the reason. Make reruns a band run only when the netlists, the core's layout, the conversion bench or the analog top change, so delete build/band to run the whole band again.

The ripple plot has one bar for each corner. benches/ripple.spice fixes the ripple at 100 MHz and switches it on by a parameter of its own, so the rejection is not swept over ripple frequency.

The other targets run `signoff sim` into build/signoff/BENCH-CORNER, with the printed figures in BENCH-CORNER.log and the starting commit in BENCH-CORNER.commit beside it.

The band table of commit 230ec69 (three of its runs started on ed9fabe, which differs only in documents and plot scripts) has every point but one. At slow and f_LO 0.8 GHz the ring does not divide at clk 4.8 GHz, the output holds no IF tone, and the run stays in the table as failed. The match bench has no figure at that point for the same reason.
