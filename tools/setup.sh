#!/usr/bin/env bash
# Installs what the benches, tests and layout script import, where it is missing.
set -euo pipefail

python=${PYTHON:-python3}
export PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1

# SYSTEM PACKAGES
# iverilog and vvp come in one Debian package.
packages=""
command -v make >/dev/null || packages="$packages make"
command -v iverilog >/dev/null && command -v vvp >/dev/null || packages="$packages iverilog"
command -v patch >/dev/null || packages="$packages patch"
if [ -n "$packages" ]; then
    run=""
    [ "$(id -u)" -eq 0 ] || run="sudo"
    $run apt-get update -qq
    DEBIAN_FRONTEND=noninteractive $run apt-get install -y -qq $packages
fi

# PYTHON PACKAGES
# Module name and the package that provides it
missing=""
for pair in numpy:numpy scipy:scipy control:control matplotlib:matplotlib pytest:pytest klayout.db:klayout; do
    module=${pair%%:*}
    "$python" -c "import $module" 2>/dev/null || missing="$missing ${pair#*:}"
done
if [ -n "$missing" ]; then
    echo "installing Python packages:$missing"
    "$python" -m pip install --quiet --root-user-action=ignore $missing
fi

# TOOLS THAT COME WITH THE MACHINE
for tool in ngspice iverilog vvp signoff; do
    command -v "$tool" >/dev/null || { echo "$tool is not installed on this machine" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/nonexistent}/sky130A" ] || { echo "the SKY130 PDK is not under PDK_ROOT (${PDK_ROOT:-unset})" >&2; exit 1; }
echo "set-up complete: $("$python" --version), $(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1), $(iverilog -V 2>/dev/null | head -1 | cut -d' ' -f1-4)"
