#!/bin/bash
# make deps: install what sentry-ring calls, if missing, and check the rest.
# Installed when missing (apt-get, as root or with sudo; pip for numpy):
#   tcl (Debian)          tclsh 8.6: every bench, test and report
#   util-linux (Debian)   unshare: ngspice runs under `unshare --pid --fork`
#                         so its trnoise seeds are reproducible
#   gnuplot-nox (Debian)  gnuplot: the PNG plots in reports/
#   coreutils (Debian)    sha256sum: netlist checksums
#   git (Debian)          git: netlist checksums, release tags
#   numpy (PyPI)          FFT and edge timing (spur, jitter benches),
#                         in ${PYTHON:-python3} (python3 itself is checked)
# Checked only (not installable here at the needed versions):
#   ngspice >= 45, magic, netgen, klayout
# Also checked: $PDK_ROOT and the kit ${PDK:-sky130A} in it.
# DEPS_CHECK_ONLY=1: install nothing; what is missing is reported.
# Failure: one line "deps: ..." naming all that is missing
# (separated by "; "), exit 1.
# Success: last line "deps: ok (...)" with the versions found.
set -uo pipefail
PY=${PYTHON:-python3}
KIT=${PDK:-sky130A}
CHECK_ONLY=${DEPS_CHECK_ONLY:-0}
[ "$CHECK_ONLY" = 0 ] && CHECK_ONLY=""
have() { command -v "$1" >/dev/null 2>&1; }
# program -> Debian package, for those installed when missing
declare -A PKG=([tclsh]=tcl [unshare]=util-linux [gnuplot]=gnuplot-nox [sha256sum]=coreutils [git]=git)
ORDER=(tclsh unshare gnuplot sha256sum git)
declare -A FAILED=()   # packages or numpy that an install attempt did not bring

if [ -z "$CHECK_ONLY" ]; then
    want=()
    for t in "${ORDER[@]}"; do have "$t" || want+=("${PKG[$t]}"); done
    if [ ${#want[@]} -gt 0 ]; then
        echo "deps: installing ${want[*]} with apt-get"
        SUDO=""; [ "$(id -u)" = 0 ] || SUDO=sudo
        if ! { $SUDO apt-get update -qq \
               && $SUDO env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${want[@]}" >/dev/null; }; then
            for p in "${want[@]}"; do FAILED[$p]=1; done
        fi
    fi
    if have "$PY" && ! "$PY" -c 'import numpy' >/dev/null 2>&1; then
        echo "deps: installing numpy with pip"
        "$PY" -m pip install --quiet numpy || FAILED[numpy]=1
    fi
fi

# why an installable program is absent: not attempted (check only) or the install failed
why() {
    if [ -n "$CHECK_ONLY" ]; then echo "Debian package $1, not installed: DEPS_CHECK_ONLY=1"
    elif [ -n "${FAILED[$1]:-}" ]; then echo "apt-get could not install $1"
    else echo "Debian package $1"; fi
}
miss=()   # one entry per missing or unfit thing
ver=()    # versions found, for the success line
firstline() { local s=${1#$'\n'}; echo "${s%%$'\n'*}"; }

if [ -z "${PDK_ROOT:-}" ]; then
    miss+=("PDK_ROOT is not set (the folder holding the kit $KIT)")
elif [ ! -d "$PDK_ROOT/$KIT/libs.tech/combined" ]; then
    miss+=("kit $KIT not installed in PDK_ROOT=$PDK_ROOT ($PDK_ROOT/$KIT/libs.tech/combined not found)")
fi

if ! have tclsh; then miss+=("tclsh not on PATH ($(why tcl))")
else
    v=$(echo 'puts [info patchlevel]' | tclsh 2>/dev/null)
    case $v in 8.6*) ver+=("tclsh $v") ;; *) miss+=("tclsh 8.6 needed, tclsh ${v:-of unknown version} found") ;; esac
fi

if ! have ngspice; then miss+=("ngspice not on PATH (ngspice >= 45 needed, not installed by deps.sh)")
else
    out=$(ngspice -v 2>&1 </dev/null)
    [[ $out =~ ngspice-([0-9]+) ]] || out=$(ngspice --version 2>&1 </dev/null)
    if [[ $out =~ ngspice-([0-9]+) ]]; then
        n=${BASH_REMATCH[1]}
        if [ "$n" -ge 45 ]; then ver+=("ngspice-$n")
        else miss+=("ngspice-$n found, ngspice >= 45 needed (not installed by deps.sh)"); fi
    else
        miss+=("ngspice version not recognised (>= 45 needed): 'ngspice -v' printed '$(firstline "$out")'")
    fi
fi

for t in magic netgen klayout; do
    if ! have $t; then miss+=("$t not on PATH (not installed by deps.sh)"); continue; fi
    case $t in
        magic)   v=$(magic --version 2>/dev/null </dev/null) ;;
        netgen)  v=$(netgen -batch quit 2>/dev/null </dev/null); [[ $v =~ Netgen\ ([0-9.]+) ]] && v=${BASH_REMATCH[1]} ;;
        klayout) v=$(klayout -v 2>/dev/null </dev/null); v=${v#KLayout } ;;
    esac
    v=$(firstline "$v"); ver+=("$t ${v:-(version not reported)}")
done

if ! have unshare; then miss+=("unshare not on PATH ($(why util-linux))")
else v=$(unshare --version 2>/dev/null); ver+=("${v#unshare from }"); fi

if ! have gnuplot; then miss+=("gnuplot not on PATH ($(why gnuplot-nox))")
else v=$(gnuplot --version 2>/dev/null); ver+=("$v"); fi

if ! have "$PY"; then miss+=("$PY not on PATH (Python 3 with numpy needed, not installed by deps.sh)")
elif ! v=$("$PY" -c 'import numpy; print(numpy.__version__)' 2>/dev/null); then
    if [ -n "$CHECK_ONLY" ]; then miss+=("numpy not importable by $PY (pip install numpy not run: DEPS_CHECK_ONLY=1)")
    else miss+=("numpy not importable by $PY (pip could not install numpy)"); fi
else ver+=("numpy $v"); fi

if ! have sha256sum; then miss+=("sha256sum not on PATH ($(why coreutils))"); fi
if ! have git; then miss+=("git not on PATH ($(why git))")
else v=$(git --version 2>/dev/null); ver+=("git ${v#git version }"); fi

if [ ${#miss[@]} -gt 0 ]; then
    msg=$(printf '%s; ' "${miss[@]}")
    echo "deps: ${msg%; }" >&2
    exit 1
fi
mkdir -p build && touch build/.deps || { echo "deps: cannot write build/.deps in $PWD" >&2; exit 1; }
msg=$(printf '%s, ' "${ver[@]}")
echo "deps: ok (${msg%, })"
