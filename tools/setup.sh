#!/usr/bin/env bash
# Installs the Debian packages that the project uses and checks the tools that come with the machine.
set -euo pipefail

packages="make tcl8.6 coreutils patch"
missing=""
for package in $packages; do
    dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
    apt-get update
    DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends $missing
fi

# TOOLS OUTSIDE DEBIAN
status=0
for tool in magic netgen ngspice klayout signoff; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is not on PATH" >&2
        status=1
    fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" ]; then
    echo "setup: PDK_ROOT does not hold sky130A" >&2
    status=1
fi
if [ -z "${PYTHON_EXE:-}" ] || ! "$PYTHON_EXE" -c "import klayout.db" >/dev/null 2>&1; then
    echo "setup: PYTHON_EXE does not name a Python with the klayout module" >&2
    status=1
fi
[ "$status" -eq 0 ] || exit 1

echo "magic $(magic -dnull -noconsole --version 2>/dev/null | head -n 1)"
echo "$(netgen -batch quit 2>/dev/null | grep -m 1 -i '^netgen' || echo 'netgen (version not printed)')"
echo "$(ngspice --version 2>/dev/null | grep -m 1 -i ngspice)"
echo "$(klayout -v 2>/dev/null)"
echo "tclsh $(echo 'puts [info patchlevel]' | tclsh)"
echo "klayout module $("$PYTHON_EXE" -c 'import klayout.db as db; print(db.__version__)' 2>/dev/null || echo '(version not printed)')"
