#!/bin/sh
# Datasheet plots
set -e
cd "$(dirname "$0")/.."

# Install gnuplot from the distribution when it is missing
if ! command -v gnuplot >/dev/null 2>&1; then
    echo "plots: installing gnuplot-nox"
    apt-get install -y gnuplot-nox >/dev/null || { echo "plots: apt-get could not install gnuplot-nox"; exit 1; }
fi

# Plot each table that the datasheet needs
status=0
for plot in band match ripple wakeup; do
    data=doc/data/$plot.csv
    image=doc/$plot.png
    if [ ! -s "$data" ]; then
        target=$plot-data
        [ "$plot" = band ] && target=band-corners
        echo "plots: no $data, make $target writes it"
        status=1
        continue
    fi
    echo "plots: $data -> $image"
    gnuplot -e "data='$data'; image='$image'" scripts/plots/$plot.gp
    size=$(wc -c <"$image")
    if [ "$size" -gt 61440 ]; then
        echo "plots: $image is $size bytes, over 60 kB"
        status=1
    fi
done
exit $status
