#!/bin/sh
# Install gnuplot from the Debian archive when it is missing

if command -v gnuplot >/dev/null 2>&1; then
    exit 0
fi
echo "need_gnuplot: installing gnuplot-nox with apt-get"
if [ "$(id -u)" -ne 0 ]; then
    echo "need_gnuplot: gnuplot is missing and apt-get needs root" >&2
    exit 1
fi
apt-get install -y gnuplot-nox >/dev/null || { apt-get update >/dev/null && apt-get install -y gnuplot-nox >/dev/null; } || {
    echo "need_gnuplot: apt-get could not install gnuplot-nox" >&2
    exit 1
}
command -v gnuplot >/dev/null 2>&1 || { echo "need_gnuplot: gnuplot still missing" >&2; exit 1; }
