#!/usr/bin/env bash
set -euo pipefail

# system packages
wanted="tcl tcllib make git gnuplot-nox"
missing=$(for package in $wanted; do dpkg -s "$package" >/dev/null 2>&1 || echo "$package"; done)
if [ -n "$missing" ]; then
    apt-get update
    apt-get install -y --no-install-recommends $missing
fi

# tools of the machine
for tool in ngspice xschem klayout magic netgen signoff gnuplot; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }

# xschem exits 1 and writes nothing without ~/.xschem
mkdir -p "$HOME/.xschem"
