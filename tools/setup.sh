#!/usr/bin/env bash
# Set-up for a fresh machine: installs the Debian packages wuchop uses when they are missing,
# then checks the EDA tools and the kit and names whatever is missing (tools/check_tools.tcl).
#   tcl        tclsh 8.6: wuchop itself
#   tcllib     sha256 (result fingerprints in `wuchop spec`)
#   gawk       the kit's model sections are expanded with awk
#   make       the flow's interface
#   gnuplot-nox  draws the ripple plots from the data ngspice writes
# The EDA tools (ngspice, xschem, magic, netgen; klayout for `make png`) and the kit
# ($PDK_ROOT/sky130A) come with the machine kind; they are checked, not installed.
set -euo pipefail
cd "$(dirname "$0")/.."
need=""
command -v tclsh   >/dev/null || need="$need tcl"
command -v awk     >/dev/null || need="$need gawk"
command -v make    >/dev/null || need="$need make"
command -v gnuplot >/dev/null || need="$need gnuplot-nox"
if ! command -v tclsh >/dev/null || ! echo 'exit [catch {package require sha256}]' | tclsh; then
    need="$need tcllib"
fi
if [ -n "$need" ]; then
    echo "setup: installing:$need"
    if [ "$(id -u)" != 0 ] || ! command -v apt-get >/dev/null; then
        echo "setup: cannot install$need here (needs root and apt-get); install them and run again" >&2
        exit 1
    fi
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq $need >/dev/null
fi
echo "setup: Debian packages present: tcl tcllib gawk make gnuplot-nox"
exec tclsh tools/check_tools.tcl
