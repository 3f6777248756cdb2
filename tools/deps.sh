#!/bin/bash
# Install what sentry-ring uses, only if missing. Packages:
#   numpy (PyPI)         - FFT and edge-timing arithmetic in the spur/jitter benches
#   gnuplot-nox (Debian) - the PNG plots in reports/ (pngcairo terminal)
# Tools expected on PATH (not installable from a registry here): tclsh 8.6, ngspice, magic, netgen.
set -euo pipefail
PY=${PYTHON:-python3}
fail() { echo "deps: $*" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set (expected the folder holding sky130A and ihp-sg13g2)"
[ -d "$PDK_ROOT/sky130A/libs.tech/combined" ] || fail "SKY130 kit missing: $PDK_ROOT/sky130A/libs.tech/combined not found"
for t in tclsh ngspice; do command -v $t >/dev/null || fail "$t not on PATH"; done
if ! $PY -c 'import numpy' 2>/dev/null; then
    echo "deps: installing numpy with pip"
    $PY -m pip install --quiet numpy || fail "pip could not install numpy"
fi
if ! command -v gnuplot >/dev/null; then
    echo "deps: installing gnuplot-nox with apt-get"
    SUDO=""; [ "$(id -u)" = 0 ] || SUDO=sudo
    $SUDO apt-get update -qq && $SUDO env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox >/dev/null \
        || fail "apt-get could not install gnuplot-nox"
fi
mkdir -p build && touch build/.deps
echo "deps: ok (numpy $($PY -c 'import numpy; print(numpy.__version__)'), $(gnuplot --version))"
